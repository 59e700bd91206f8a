.. Written by make luts (python -m ocarail.luts) as build/luts/headroom.rst from the tables it has just
   swept. Change ocarail/luts.py and copy the new file here rather than editing this one.

Headroom
========

The stack voltages below are read from the look-up tables, with each source-to-body voltage taken at the real source voltage of its device. Every device runs at the gm/ID of its column except the NMOS tail, which carries 120 uA in w=120 l=2. Pairs and folding cascodes use l=1, output, replica and floating devices l=0.5, current sources l=2, all with 10 um fingers.

Each stack must fit in 2.8 V, which is the lowest supply of 3.0 V less 0.2 V of margin, at every process and temperature. The top source and the folding cascode of the summing stage share the room between avdd and gp, which is the vgs of the PMOS output device, so the sum of their vdsat must stay below it. The output device is wide and runs at a higher gm/ID than the long top source, so that comparison can also be read across columns. A value marked with an asterisk does not fit in its own column.

slow_cold (ss, -40 C)
---------------------

=================================================  ========  ========  ========  ========
Voltage (V)                                            8 /V     10 /V     12 /V     14 /V
=================================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)                  0.129     0.129     0.129     0.129 
PMOS tail vdsat                                      0.199     0.160     0.131     0.109 
NMOS pair vgs, vsb at tail vdsat                     1.193     1.146     1.111     1.084 
PMOS pair vgs, vbs at tail vdsat                     1.471     1.411     1.367     1.332 
Input pairs overlap                                  2.992*    2.846*    2.739     2.654 
PMOS output vgs                                      1.330     1.281     1.243     1.212 
NMOS output vgs                                      1.146     1.104     1.072     1.046 
Floating PMOS vgs, own well                          1.330     1.281     1.243     1.212 
Floating PMOS vgs, well at avdd                      1.618     1.562     1.518     1.483 
Floating NMOS vgs, vsb at NMOS output vgs            1.366     1.320     1.286     1.259 
PMOS stack, own well                                 2.832*    2.703     2.605     2.525 
PMOS stack, well at avdd                             3.120*    2.983*    2.880*    2.796 
NMOS stack                                           2.711     2.585     2.490     2.413 
Output gates and floating pair                       2.655     2.534     2.441     2.364 
PMOS top source vdsat                                0.199     0.160     0.131     0.109 
PMOS folding cascode vdsat, vbs at source vdsat      0.204     0.169     0.143     0.122 
Top source and cascode vdsat                         0.403     0.329     0.274     0.231 
=================================================  ========  ========  ========  ========

slow_hot (ss, 85 C)
-------------------

=================================================  ========  ========  ========  ========
Voltage (V)                                            8 /V     10 /V     12 /V     14 /V
=================================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)                  0.188     0.188     0.188     0.188 
PMOS tail vdsat                                      0.208     0.164     0.130     0.102 
NMOS pair vgs, vsb at tail vdsat                     1.050     0.991     0.942     0.894 
PMOS pair vgs, vbs at tail vdsat                     1.234     1.164     1.104     1.044 
Input pairs overlap                                  2.681     2.508     2.364     2.228 
PMOS output vgs                                      1.112     1.050     0.994     0.932 
NMOS output vgs                                      0.990     0.932     0.878     0.812 
Floating PMOS vgs, own well                          1.112     1.050     0.994     0.932 
Floating PMOS vgs, well at avdd                      1.355     1.288     1.230     1.170 
Floating NMOS vgs, vsb at NMOS output vgs            1.201     1.137     1.081     1.018 
PMOS stack, own well                                 2.401     2.241     2.101     1.951 
PMOS stack, well at avdd                             2.644     2.479     2.336     2.189 
NMOS stack                                           2.400     2.233     2.089     1.931 
Output gates and floating pair                       2.306     2.145     2.002     1.849 
PMOS top source vdsat                                0.208     0.164     0.130     0.102 
PMOS folding cascode vdsat, vbs at source vdsat      0.229     0.184     0.148     0.115 
Top source and cascode vdsat                         0.437     0.349     0.278     0.216 
=================================================  ========  ========  ========  ========

fast_hot (ff, 85 C)
-------------------

=================================================  ========  ========  ========  ========
Voltage (V)                                            8 /V     10 /V     12 /V     14 /V
=================================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)                  0.186     0.186     0.186     0.186 
PMOS tail vdsat                                      0.208     0.164     0.130     0.102 
NMOS pair vgs, vsb at tail vdsat                     0.983     0.924     0.875     0.827 
PMOS pair vgs, vbs at tail vdsat                     1.145     1.075     1.015     0.955 
Input pairs overlap                                  2.522     2.350     2.206     2.069 
PMOS output vgs                                      1.009     0.948     0.892     0.829 
NMOS output vgs                                      0.896     0.838     0.785     0.718 
Floating PMOS vgs, own well                          1.009     0.948     0.892     0.829 
Floating PMOS vgs, well at avdd                      1.231     1.162     1.102     1.041 
Floating NMOS vgs, vsb at NMOS output vgs            1.075     1.012     0.956     0.894 
PMOS stack, own well                                 2.196     2.036     1.895     1.746 
PMOS stack, well at avdd                             2.418     2.250     2.106     1.957 
NMOS stack                                           2.180     2.014     1.871     1.713 
Output gates and floating pair                       2.104     1.945     1.803     1.650 
PMOS top source vdsat                                0.208     0.164     0.130     0.102 
PMOS folding cascode vdsat, vbs at source vdsat      0.228     0.184     0.147     0.114 
Top source and cascode vdsat                         0.437     0.349     0.278     0.216 
=================================================  ========  ========  ========  ========
