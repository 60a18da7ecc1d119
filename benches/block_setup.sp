* a block bench's setup: under signoff this copy is read, and signoff supplies the kit, the cells and
* the corner's parameters itself; benches/block_fits.py writes a block_setup.sp with the kit header,
* the cell netlists, the corner and its own run lengths into its run folder, and ngspice reads an
* include from the folder it runs in before the one beside the deck
* pfd_max_step: the PFD bench's maximum step (s); bias_all_runs: 1 runs the bias bench's supply range,
* restart and slow ramp after its start-up
.param pfd_max_step=2p bias_all_runs=1
