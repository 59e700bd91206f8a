Headroom at slow_cold
=====================

The voltages below are read from the look-up tables at ss and -40 C, with each source-to-body voltage taken at the real source voltage of the stack. Every device runs at the gm/ID of its column except the NMOS tail, which carries 120 uA in w=120 l=2. Pairs use l=1, output, replica and floating devices l=0.5, current sources l=2, all with 10 um fingers. Each sum must fit in 2.8 V at 3.0 V, and a sum marked with an asterisk does not. make luts writes this table into build/luts/ from the tables it has just swept.

===========================================  ========  ========  ========  ========
Voltage (V)                                      8 /V     10 /V     12 /V     15 /V
===========================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)            0.129     0.129     0.129     0.129 
PMOS tail vdsat                                0.199     0.160     0.131     0.099 
NMOS pair vgs, vsb at tail vdsat               1.193     1.146     1.111     1.072 
PMOS pair vgs, vbs at tail vdsat               1.471     1.411     1.367     1.316 
Input pairs overlap                            2.992*    2.846*    2.739     2.616 
PMOS output vgs                                1.330     1.281     1.243     1.197 
NMOS output vgs                                1.146     1.104     1.072     1.033 
Floating PMOS vgs, own well                    1.330     1.281     1.243     1.197 
Floating PMOS vgs, well at avdd                1.618     1.562     1.518     1.466 
Floating NMOS vgs, vsb at NMOS output vgs      1.366     1.320     1.286     1.246 
PMOS stack, own well                           2.832*    2.703     2.605     2.488 
PMOS stack, well at avdd                       3.120*    2.983*    2.880*    2.757 
NMOS stack                                     2.711     2.585     2.490     2.378 
Output gates and floating pair                 2.655     2.534     2.441     2.330 
===========================================  ========  ========  ========  ========
