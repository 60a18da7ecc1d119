# Behavioural blocks of the settle deck

The settle deck names each block once and takes its behavioural model from `spice/behavioural/`, and three things failed on the way there.

The divider model and the modulator were to run as two `d_cosim` instances, the divider model compiled by Icarus. ngspice stopped with a segmentation fault before the first time point, as it did with two Verilator libraries (see the failure note on two cosimulation libraries); two Icarus instances of the divider model alone crashed too. The divider model is now XSPICE flops and gates (`spice/behavioural/divider.sp`): a five-bit edge count, the length taken from the modulus on the second edge of a cycle, and the fitted delay on the output. It counts the same sequence as the Verilog model it replaces, and the modulator keeps the deck's one `d_cosim` instance.

In the first behavioural loop the DAC took back half the charge it should and the loop held the step at a 475 ps offset. The DAC model divided its current by `{vdd*vdd}`; in a B-source ngspice puts the braced expression in without brackets, so `x/{vdd*vdd}` read as `x/vdd*vdd`. The model now divides by `{vdd}` twice.

`.ic` on a node that does not exist gives a warning the first time, and an ".ic syntax error" that stops the run the second time. The deck therefore keeps the `.ic` of the transistor PFD's and DAC register's inner nodes in `benches/settle_start_pfd.sp` and `benches/settle_start_qnc_dac.sp`, which the run includes only when those blocks are transistors.
