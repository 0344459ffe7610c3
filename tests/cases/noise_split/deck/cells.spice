* The cells of the noise split tests
* amp
.subckt amp in out vdd
XM1 out in 0 0 nch w=2u l=1u
XR1 vdd out 0 res w=1u l=10u
XC1 in out cap w=10u l=10u
XW1 out 0 wire c=1f
.ends amp

* stage, amp used twice
.subckt stage in out vdd
Xa in mid vdd amp
Xb mid out vdd amp
R2 mid 0 1k
XD1 mid 0 dio
.ends stage
