Planted fault in the class-AB replica width breaks the drawn wiring
===================================================================

A first planted fault for the models configuration halved the width of a class-AB replica device, in the schematic and in the layout script alike, so that the model's figures would move with it. On the extracted core the iq bench at tt read 22 mA of supply current, and the extraction no longer connected gn as the schematic does: the layout script draws its wires at positions worked out for the replica's drawn width, and the narrower device left them off its terminals.

The fault tested the layout script's fixed wiring rather than a designer's slip in the circuit, so it was dropped. The two faults of the models configuration now sit in the trim DAC's schematic and the top cell. The finding stands for the layout: a width change of a class-AB replica needs its wires redrawn in the script, and LVS of the core configuration is what catches a wire that misses.
