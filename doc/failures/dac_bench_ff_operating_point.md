# DAC bench finds no operating point at ff

At ff (0.735 V, -40 C) the transient of the dac bench stopped before it started: "Transient op failed, timestep too small", with every node of the pump reported as nan. The deck converged at tt and ss, and without the `qnc_dac` instance at ff.

## Cause

The DAC's own devices are not involved: `qnc_dac` with its eight register flops replaced by sources converges at ff in under a second. The kit's extracted standard cells are. With the register clock (`load`) low, one extracted `DFFHQNx1_ASAP7_75t_L` alone has no operating point at ff below about -16 C; the same flop from the kit's schematic netlist, without parasitics, converges. Eight `NOR2xp33_ASAP7_75t_L` with both inputs high (the select gates with `en` low) fail in the same way, while one alone converges. Gmin stepping, source stepping, a one-node `.nodeset` on the register output, gate tunnelling off (`igcmod` 0) and GIDL off in a copy of the models all leave the failure. A shunt conductance on every node cures it.

The nodes in question are held only by the leakage of off transistors and joined by the few-ohm resistors of the extraction. At -40 C that leakage conductance is many orders of magnitude below the resistor conductances, and the Newton iteration diverges to nan. The circuit has a valid state: the schematic flop reaches it, and a `.nodeset` of the full solution converges at the default tolerances.

With the operating point found, the transient stopped at the register's first load edge (1.83 ns, step 6e-24 s, trouble reported at the bias node `vn`). A charge tolerance of 1e-17 C clears it.

## Fix

In the bench deck only; the cell and the kit are unchanged.

| Option | Value | Effect on the figures |
|---|---|---|
| `rshunt` | 1e10 Ohm | 20 to 42 pA into `vout`, the same at every code, so it drops out of the slope |
| `chgtol` | 1e-17 C | with both options tt gain error moves from +0.64 / -1.37% to +0.68 / -1.29% (out 0.2 / 0.42 V) |

Every deck that holds the register flops at ff, the closed-loop ones included, needs the same two options.
