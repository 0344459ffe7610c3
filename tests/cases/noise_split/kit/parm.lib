* One PSP card with every noise term of the kit's

.model nch_psp psp103va             type          =  +1
+ swign         =  1.0                         qmc           =  1.0
+ fnto          =  1.0                         fntexcl       =  0.0
+ nfalw         =  1.42e+25                    nfblw         =  574300000.0
+ nfclw         = -3.015e-08                   efo           =  1.0

* edge terms
+ fntedgeo      =  1.0
+ nfaedgelw     =  8e+22                       nfbedgelw     =  30000000.0                  nfcedgelw     =  0.0
+ rgo           =  '35.0'                      rbulko        =  '0.002 * ng/w'
