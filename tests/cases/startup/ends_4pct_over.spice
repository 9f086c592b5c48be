* stand-in cell that ends 4 % over its operating point
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 10u 0 50u 0 50.5u 208n)
riref iref vss 1meg
.ends
