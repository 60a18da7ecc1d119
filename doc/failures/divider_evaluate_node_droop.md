# TSPC evaluate node pulled down by its own output

In the first tspc23 cell the swallow flop's evaluate node `qy` fell from 0.7 V to 0.39 V during the evaluate phase although `qx` was low, as soon as the output `q` fell. The gate-drain capacitance of the 2-fin output stage coupled the falling output into the floating node, and the clock edge added to it. With `qy` half way, both output devices conducted and `q` sat at 0.05 to 0.14 V with a static current. The end-of-cycle flop showed the same on `my`, and its output `mb` floated above the supply during the precharge phase.

Each evaluate node now has a keeper (PMOS, 60 nm, one fin) gated by the stage's output, which holds it high while the output is low and is off once the output rises. Each output (`q`, `mb`) has a 60 nm keeper pair gated by its inverter, so it is static while the clock is low, which also covers the long low phases of cells 2 and 3 (up to about 15 ns at modulus 31).
