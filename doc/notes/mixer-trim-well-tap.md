# Well tap beside the bit-0 trim switch

The first DRC run of the drawn mixer failed pSD.c, Cnt.g1, NBL.b, V1.b and several ContBar rules, all near x = 17.6 um in both trim arrays. LVS found two pnpMPA devices and two PMOS switches too few.

Every switch had an ntap1 placed 0.6 um to the right of its active area. The bit-0 and bit-1 switches sit over the middle of their own rhigh units, which are only 2.25 um apart, so the tap of bit 0 landed on the active area of the bit-1 switch. Magic extracted the overlap as one pnpMPA on each side, and the PMOS count fell by two.

We dropped the tap beside bit 0. The tap beside bit 1 lies within 3 um of both switches, so the well is still held at vdd there, and the taps of bits 2 to 4 are well apart (NBL.b asks 1.5 um between nBuLay shapes).
