* stand-in cell that settles 199 us after the ramp, just inside the row
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 10u 0 209u 0 209.5u 200n)
riref iref vss 1meg
.ends
