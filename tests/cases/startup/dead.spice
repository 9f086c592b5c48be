* stand-in cell with no tail current
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 0 pwl(0 0)
riref iref vss 1meg
.ends
