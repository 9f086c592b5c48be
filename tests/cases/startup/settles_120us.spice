* stand-in cell whose tail current settles 120 us after the ramp
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 10u 0 130u 0 130.5u 200n)
riref iref vss 1meg
.ends
