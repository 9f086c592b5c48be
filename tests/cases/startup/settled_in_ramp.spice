* stand-in cell that settles before the ramp ends
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 5u 200n)
riref iref vss 1meg
.ends
