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

The figures below come from one run of the ``make crossings`` benches (CSA
loop, buffer loop, replica gate, discharge time constant, power and test
pulse, then hold, recovery and startup) on the source tree of commit b824c76,
with the CSA extracted and the other cells from their schematics. Every
other row of these benches was met at all six corners. The phase margins
were 75.7 deg or more in the low range, 90.3 deg or more in the high range
and 66.2 deg or more for the buffer, and power was 2.71 to 3.41 mW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold (%, at least 90)
     - Recovery (%FS, at most 1)
     - Startup (µs, at most 500)
     - Test pulse (%, at most 5)
     - Gate after RESET (mV, ±2)
     - Tau high / low (µs, 21 to 43)
   * - ss_cold_3v6
     - 92.89
     - 0.54
     - 129.0
     - 2.63
     - 1.75
     - 36.6 / 34.8
   * - ff_hot_3v0
     - 90.89
     - 0.08
     - 104.4
     - 1.42
     - 1.75
     - 25.1 / 24.0
   * - ss_bcs_cold
     - 88.56, missed
     - 0.26
     - 103.6
     - 2.62
     - 1.9985
     - 24.8 / 23.7
   * - ss_bcs_hot
     - 91.11
     - 0.18
     - 104.8
     - 2.12
     - 1.78
     - 25.3 / 24.2
   * - ff_wcs_cold
     - 92.64
     - 0.50
     - 128.8
     - 2.26
     - 1.84
     - 36.3 / 34.5
   * - ff_wcs_hot
     - 93.90
     - 0.48
     - 128.7
     - 1.76
     - 1.51
     - 36.8 / 35.3

3 Misses
========

Hold misses at ss_bcs_cold with 88.56 %, on the full-scale charge in the
high range. The bcs resistors shorten the discharge time constant to 24.8 µs
and the cold temperature steepens the element's current at full scale, the
same two terms that make hold miss at ff_cold among the sign-off corners
(doc/failures.rst section 17). The case is listed on ``signoff/pending``
with the hold row. The gate error 100 µs after RESET reached 1.9985 mV at
ss_bcs_cold, just inside its limit, for the reason given in doc/failures.rst
section 18.
