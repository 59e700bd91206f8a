Nulling resistor that the kit cannot draw
=========================================

The first cut used res_high_po at w=2 for both nulling resistors. The kit's layout generator offers only the fixed widths res_high_po_0p35, _0p69, _1p41, _2p85 and _5p73, and magic::gencell of the plain res_high_po stops with 'No import routine'. Magic extracts a drawn resistor under its fixed-width name, so LVS would have compared two different devices.

Both resistors are now sky130_fd_pr__res_high_po_1p41, which the kit's models also hold as a subcircuit, so the schematic simulates and matches the drawn device. Its value was chosen with the compensation repair (see Gain margin short at the handover).
