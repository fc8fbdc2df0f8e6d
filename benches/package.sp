.subckt package src_p src_n rf_p rf_n

* BOARD
* The gates are biased on chip, so a 100 pF board capacitor blocks DC from the source.
cblock_p src_p lg_p 100p
cblock_n src_n lg_n 100p
xlg_p lg_p bond_p coil l=10n q=70
xlg_n lg_n bond_n coil l=10n q=70

* BONDWIRES AND PADS
lbond_p bond_p rf_p 1n
lbond_n bond_n rf_n 1n
cpad_p rf_p 0 100f
cpad_n rf_n 0 100f

.ends package
