* RF port fixture: bond pad and ESD at the pad node
.subckt port_fixture pad vdd vss

* PAD ESTIMATE
* The kit's bondpad model is empty, so the pad is estimated. An 80 um pad on TopMetal2 over
* field oxide is taken as 80 fF to the substrate through 30 ohm of substrate spreading resistance.
CPAD pad sub 80f
RSUB sub vss 30

* ESD DIODES
XDVDD vdd pad vss diodevdd_2kv
XDVSS vdd pad vss diodevss_2kv

.ends port_fixture
