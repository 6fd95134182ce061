* Stand-in for the comparator front end of the model_track bench: each DAC is one linear capacitor behind a
* resistor from its input, its top plate held at 0.8 V through the ammeter that the deck reads
.param st_r=10k st_c=5p

Vstvcm vcm 0 0.8
Vvcmp vcm vcmp 0
Vvcmn vcm vcmn 0
Rstp vinp bp {st_r}
Cstp bp vcmp {st_c}
Rstn vinn bn {st_r}
Cstn bn vcmn {st_c}
