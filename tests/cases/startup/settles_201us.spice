* stand-in cell that settles 201 us after the ramp, just past the row
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 10u 0 211u 0 211.5u 200n)
riref iref vss 1meg
.ends
