* Devices of the small kit

.subckt nch d g s b
+ w=1u l=1u ng=1
.include parm.lib
Nnch d g s b nch_psp
+ w=w l=l nf='ng'
.ends

.subckt res 1 2 bn
.param w=1u l=1u
NR1 1 bn 2 dt res_poly L=l W=w
.model res_poly r3_cmc
+rsh=rsh_poly
+kfn=4.601e-11
+afn=1.886
.ends res

.subckt cap PLUS MINUS
.param l=7u w=7u
R1 PLUS 1 r=55m
C1 1 MINUS c=1p
.ends cap

.subckt wire PLUS MINUS
.param c=0
C1 PLUS MINUS c=c
.ends wire

.subckt dio a k
D1 a k dmod
.model dmod d(is=1e-15)
.ends dio
