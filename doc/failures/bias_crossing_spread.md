# Bias current spread at the crossings

The bias cell is a beta multiplier near weak inversion, so its current follows n kT/q ln 8 / R1.
At the corners the temperature and the resistor spread cancel (10.15 uA at tt, 11.04 at ss with
125 C and R x1.2, 10.08 at ff with -40 C and R x0.8). At the crossings they add: ss devices at -40 C
with R x1.2 give 6.63 uA, and ff devices at 125 C and 0.665 V with R x0.8 give 16.6 uA. The cell
starts and holds its current in both cases.

The pump scales its unit current from this reference, so at the cold crossing its 8-bit code reaches
only about 0.66 of the plan's 215 uA, and the trim may run out of code there. Not yet mended. The
candidate fix is a complementary term, a current of a gate drop over a second resistor summed into the
output mirror, which flattens the temperature slope; the resistor spread alone then moves the current
by 20%.
