* ------------------------------------------------------------------------------
* common.inc: supply, references, electrode and load of every bench
* ------------------------------------------------------------------------------
* Node names: vdd, in, out, vref, ibias. A bench drives the charge source vq
* on node eq (a ramp of Q / 5 pF over 100 ns injects Q into IN) and its own
* logic and VCAL sources, each through 1 kohm with 10 ns edges.

* supply
vvdd   vdd   0     {vdd}

* references
vvref  vrefs 0     1.35
rvref  vrefs vref  100
iibias 0     ibias 10u
ribias ibias 0     10meg
cibias ibias 0     1p

.include electrode.inc
