Limiter layout with senp and senn shorted by crossing risers
===========================================================

The first drawing of ocarail_limit placed both rows of six devices from the same x, so the PMOS and NMOS devices stood one above the other. LVS of the core failed with senp and senn merged into one net, and pullp and pulln into another. In a block's channel a PMOS riser runs from its device down to its track and an NMOS riser from its device up to its track, and where the two have the same x and the NMOS net's track lies above the PMOS net's, the two m3 risers overlap. With single-finger devices on the same slot pitch in both rows, the drains and gates of the two rows met at several places.

The script now checks every riser against those already drawn in the block and stops with an error when two of different nets come closer than 0.7 um over a common height, which names the devices before LVS runs. The limiter's rows were then ordered and each narrow device's gate riser set to the side of the device that keeps it clear. The other blocks passed the check unchanged.
