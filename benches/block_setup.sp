* a block bench's setup: under signoff this empty copy is read and signoff supplies the kit, the cells
* and the corner's parameters itself; benches/block_fits.py writes a block_setup.sp with the kit header,
* the cell netlists and the corner into its run folder, and ngspice reads an include from the folder it
* runs in before the one beside the deck
