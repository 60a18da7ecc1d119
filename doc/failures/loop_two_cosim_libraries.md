# Two Verilator libraries in one deck

The first settle deck loaded the behavioural divider and the modulator as two d_cosim instances, each from its own vlnggen library. ngspice crashed with a segmentation fault before the first time point, while either library alone ran. Both libraries carry their own copy of the Verilator runtime and the same entry points. The settle bench now builds one library, `build/loop/settle_digital.so`, in which the wrapper `settle_digital` holds the divider model and `ronspire_cosim` together. That library is gone: the settle deck keeps the modulator as its only `d_cosim` instance and models the divider with XSPICE flops and gates (see the failure note on the settle deck's behavioural blocks).
