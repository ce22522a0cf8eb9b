* PITRO ring VCO, four delay cells with one crossed connection

.subckt vco VDDA VSS VBN VBP OUTP OUTN
Xstage1 VDDA VSS OUTP OUTN S1P S1N VBN VBP delay_cell
Xstage2 VDDA VSS S1P S1N S2P S2N VBN VBP delay_cell
Xstage3 VDDA VSS S2P S2N S3P S3N VBN VBP delay_cell
* last stage feeds back crossed
Xstage4 VDDA VSS S3P S3N OUTN OUTP VBN VBP delay_cell
.ends vco
