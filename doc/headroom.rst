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
NMOS pair vgs, vsb at tail vdsat                     1.191     1.143     1.109     1.082 
PMOS pair vgs, vbs at tail vdsat                     1.467     1.408     1.364     1.328 
Input pairs overlap                                  2.987*    2.841*    2.733     2.648 
PMOS output vgs                                      1.330     1.282     1.244     1.213 
NMOS output vgs                                      1.135     1.094     1.063     1.037 
Floating PMOS vgs, own well                          1.330     1.282     1.244     1.213 
Floating PMOS vgs, well at avdd                      1.619     1.562     1.520     1.484 
Floating NMOS vgs, vsb at NMOS output vgs            1.353     1.308     1.275     1.247 
PMOS stack, own well                                 2.833*    2.705     2.608     2.527 
PMOS stack, well at avdd                             3.122*    2.985*    2.883*    2.798 
NMOS stack                                           2.688     2.562     2.469     2.393 
Output gates and floating pair                       2.644     2.524     2.432     2.356 
PMOS top source vdsat                                0.199     0.160     0.131     0.109 
PMOS folding cascode vdsat, vbs at source vdsat      0.204     0.169     0.143     0.122 
Top source and cascode vdsat                         0.404     0.330     0.274     0.231 
=================================================  ========  ========  ========  ========

slow_hot (ss, 85 C)
-------------------

=================================================  ========  ========  ========  ========
Voltage (V)                                            8 /V     10 /V     12 /V     14 /V
=================================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)                  0.188     0.188     0.188     0.188 
PMOS tail vdsat                                      0.209     0.165     0.130     0.102 
NMOS pair vgs, vsb at tail vdsat                     1.046     0.987     0.938     0.890 
PMOS pair vgs, vbs at tail vdsat                     1.236     1.166     1.107     1.048 
Input pairs overlap                                  2.679     2.506     2.363     2.227 
PMOS output vgs                                      1.105     1.044     0.989     0.929 
NMOS output vgs                                      0.980     0.923     0.871     0.809 
Floating PMOS vgs, own well                          1.105     1.044     0.989     0.929 
Floating PMOS vgs, well at avdd                      1.348     1.281     1.224     1.165 
Floating NMOS vgs, vsb at NMOS output vgs            1.188     1.125     1.070     1.011 
PMOS stack, own well                                 2.388     2.229     2.090     1.944 
PMOS stack, well at avdd                             2.630     2.466     2.325     2.180 
NMOS stack                                           2.377     2.213     2.072     1.922 
Output gates and floating pair                       2.288     2.130     1.989     1.843 
PMOS top source vdsat                                0.209     0.165     0.130     0.102 
PMOS folding cascode vdsat, vbs at source vdsat      0.229     0.185     0.148     0.115 
Top source and cascode vdsat                         0.438     0.349     0.278     0.217 
=================================================  ========  ========  ========  ========

fast_hot (ff, 85 C)
-------------------

=================================================  ========  ========  ========  ========
Voltage (V)                                            8 /V     10 /V     12 /V     14 /V
=================================================  ========  ========  ========  ========
NMOS tail vdsat (120 uA, w=120 l=2)                  0.186     0.186     0.186     0.186 
PMOS tail vdsat                                      0.208     0.164     0.130     0.102 
NMOS pair vgs, vsb at tail vdsat                     0.980     0.921     0.872     0.823 
PMOS pair vgs, vbs at tail vdsat                     1.149     1.079     1.019     0.960 
Input pairs overlap                                  2.522     2.350     2.207     2.071 
PMOS output vgs                                      1.001     0.940     0.885     0.825 
NMOS output vgs                                      0.883     0.826     0.775     0.715 
Floating PMOS vgs, own well                          1.001     0.940     0.885     0.825 
Floating PMOS vgs, well at avdd                      1.221     1.152     1.093     1.034 
Floating NMOS vgs, vsb at NMOS output vgs            1.058     0.997     0.943     0.884 
PMOS stack, own well                                 2.179     2.020     1.882     1.736 
PMOS stack, well at avdd                             2.399     2.233     2.090     1.945 
NMOS stack                                           2.149     1.987     1.848     1.700 
Output gates and floating pair                       2.081     1.925     1.787     1.643 
PMOS top source vdsat                                0.208     0.164     0.130     0.102 
PMOS folding cascode vdsat, vbs at source vdsat      0.228     0.184     0.148     0.115 
Top source and cascode vdsat                         0.436     0.349     0.278     0.217 
=================================================  ========  ========  ========  ========
