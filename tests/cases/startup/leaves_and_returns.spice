* stand-in cell that settles at 40 us, drops out at 90 us and returns at 140 us
.subckt ohmic_pair vdd vss inp inn vcm outp outn iref
itail vdd outp dc 200n pwl(0 0 10u 0 50u 0 50.5u 200n 100u 200n 100.5u 100n 150u 100n 150.5u 200n)
riref iref vss 1meg
.ends
