.. ----------------------------------------------------------------------------
.. crossings.rst: the channel at the crossing corners
.. ----------------------------------------------------------------------------

==============================
sitka-charge crossing corners
==============================

1 Corners
=========

The sign-off corners move process, supply, temperature and passives
together. The crossings below pair them the other way, as the
specification's ranges allow. They are defined in ``benches/crossings.toml``
and run by ``make crossings``, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, MIM, HBT
   * - ss_cold_3v6
     - ss
     - 3.6
     - -40
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0
     - 85
     - bcs
   * - ss_bcs_cold
     - ss
     - 3.0
     - -40
     - bcs
   * - ss_bcs_hot
     - ss
     - 3.0
     - 85
     - bcs
   * - ff_wcs_cold
     - ff
     - 3.6
     - -40
     - wcs
   * - ff_wcs_hot
     - ff
     - 3.6
     - 85
     - wcs

2 Results
=========

The figures below come from one run of ``make crossings`` (CSA loop, buffer
loop, replica servo loop, bootstrap fraction, replica gate, discharge time
constant, power and test pulse, then hold, recovery and startup) on the
source tree of commit aaca88b, with the CSA extracted and the other cells
from their schematics. Every row of these benches was met at all six
corners, and every operating point converged by Newton, except the startup
bench's first point with all sources at 0 V, which gmin stepping finds. The
CSA's phase margins were 75.8 deg or more in the low range and 91.1 deg or
more in the high range, the buffer's 66.2 deg or more, the gate error at the
RESET-low point at most 1.14 mV (ff_wcs_hot), and power 2.71 to 3.41 mW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold (%, at least 90)
     - Recovery (%FS, at most 1)
     - Startup (µs, at most 500)
     - Test pulse (%, at most 5)
     - Gate after RESET (mV, ±2)
     - Tau high / low (µs, 21 to 43)
     - Fraction (0.50 to 0.56)
     - Servo PM, RESET high / low (deg, at least 55)
   * - ss_cold_3v6
     - 92.36
     - 0.25
     - 118.2
     - 2.33
     - 0.23
     - 32.8 / 31.7
     - 0.528
     - 77.4 / 71.7
   * - ff_hot_3v0
     - 91.41
     - 0.10
     - 106.6
     - 2.07
     - -0.10
     - 27.4 / 26.4
     - 0.518
     - 82.3 / 78.7
   * - ss_bcs_cold
     - 90.71
     - 0.11
     - 107.2
     - 2.33
     - 0.29
     - 27.2 / 26.1
     - 0.517
     - 77.4 / 71.6
   * - ss_bcs_hot
     - 91.68
     - 0.12
     - 105.9
     - 2.59
     - 0.07
     - 27.2 / 26.2
     - 0.518
     - 83.1 / 79.7
   * - ff_wcs_cold
     - 92.05
     - 0.25
     - 118.7
     - 2.00
     - 0.26
     - 33.0 / 31.8
     - 0.527
     - 76.3 / 70.2
   * - ff_wcs_hot
     - 92.85
     - 0.25
     - 116.3
     - 1.64
     - -0.13
     - 33.0 / 31.9
     - 0.528
     - 82.4 / 78.8

The high-range time constant spreads 32.99 / 27.24 = 1.21 times over the
six crossings. The lowest held share is 90.71 % at ss_bcs_cold, where the
bcs passives shorten the time constant; the same corner missed with
88.56 % before the replica servo and the drawn fraction (run of commit
b824c76, doc/failures.rst sections 23, 24 and 26).

3 Misses
========

No row misses at the crossings. An earlier run of ``make crossings`` at
commit 3ba907a found no operating point at ss_cold_3v6 in any bench,
because the operating-point hints were 0.6 V off on the PMOS bias lines at
3.6 V; the hints now follow the supply (doc/failures.rst section 26.2).
