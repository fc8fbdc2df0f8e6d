# Metal1 area on the decode's series node

DRC of the drawn mixer, on the working tree that became commit 24b2493, reported M1.d (minimum Metal1 area 0.09 um2) on all ten NAND gates of the trim decode. Each NAND pull-down is one two-finger NMOS whose middle stripe is the node between the two series devices (dp0 to dn4). Nothing else connects to it, so its Metal1 is only the PCell's 0.16 by 0.3 um stripe, 0.048 um2.

A 0.31 by 0.4 um Metal1 pad covers that stripe, 0.2 um from the output's via pad on the outer stripe. DRC passes with it on the layout of commit ec27de4 (doc/notes/mixer-layout.md).
