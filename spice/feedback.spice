* regtap feedback divider

* pin  dir     function
* out  in      buffer output, 0 to 2.4 V
* fb   out     half of out
* vss  supply  ground, also the resistors' substrate

.subckt feedback out fb vss

* Rf and Rg are built from eight identical 10 kohm rsil units, so the gain of 2
* depends on the unit ratio alone and end and contact resistance cancel.
* 0.5/742: 10 kohm at 7 ohm/sq, 30 uA at full scale

* Rf, OUT to FB
xrf1 out f1 vss rsil w=0.5u l=742u
xrf2 f1 f2 vss rsil w=0.5u l=742u
xrf3 f2 f3 vss rsil w=0.5u l=742u
xrf4 f3 fb vss rsil w=0.5u l=742u

* Rg, FB to VSS
xrg1 fb g1 vss rsil w=0.5u l=742u
xrg2 g1 g2 vss rsil w=0.5u l=742u
xrg3 g2 g3 vss rsil w=0.5u l=742u
xrg4 g3 vss vss rsil w=0.5u l=742u

.ends feedback
