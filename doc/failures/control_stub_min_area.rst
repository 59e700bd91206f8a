Control line stubs under the m4 minimum area
============================================

The first drawing of the power-down holds gave en, enb, en_ab and enb_ab, which each serve a single block, a line with one drop. KLayout's and Magic's DRC of the core both failed on m4.4a (minimum m4 area, 0.24 um2) at the four drops. A line with one drop is only the square end of its m4 wire over the via stack, 0.4 um by 0.4 um, and the via stack pads m3 to its minimum area but not its top layer, which a line normally continues.

A line that serves one block is now drawn as a stub that reaches 0.4 um above its drop, 0.32 um2 of m4, and the port label sits at the stub's top end. Lines with two or more drops are drawn as before.
