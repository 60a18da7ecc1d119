# Pump replica amplifier could not reach the UP gate

The first replica loop used two five-transistor amplifiers in parallel, one with an NMOS pair and one with a PMOS pair, their outputs joined on the UP source gate `vbp`. With `out` at 0.15 V only the PMOS pair conducts. Its common source sits near 0.45 V, while `vbp` must stay near 0.43 V, so the output device of that pair had almost no drain-source voltage. The loop settled with the replica node 70 mV above `out`, and UP exceeded DN by 5% at 0.15 V (code 77, tt, pump bench).

The cause is the output range of a simple amplifier, which cannot go above the common source of its own pair.

The fix drives `vbp` through current mirrors. Each pair now has diode loads, and mirrors copy the two branch currents to a PMOS source and an NMOS sink on `vbp`, so the output can sit anywhere between the rails. The replica node now follows `out` within 2 mV from 0.15 to 0.5 V, and UP matches DN within 0.15% at tt.
