# Band steps uneven at the major carries

With plain binary capacitors (1, 2, 4 ... 32 units of 0.34 fF, switch fins in the same ratio) the typical-corner sweep stepped 3.1% from band 0 to 1 but 5.6% from band 7 to 8 and 5.5% from band 15 to 16, so the major carries set the overlap. An off bit still loads its node through its capacitor in series with the plate's own capacitance, the switch off capacitance (about 0.045 fF a fin) plus the 0.15 fF wire load. The wire load is the same on every plate, so it costs the small bits a larger share of their step (bit 0 kept 70% of its binary step, bit 5 all of it).

The bit capacitors are now set so that each switched step is binary with that plate load: 0.382, 0.683, 1.272, 2.442, 4.776 and 9.440 fF. The carries then step 3.3% (7 to 8), 2.9% (15 to 16) and 2.2% (31 to 32) at the typical corner, in line with their neighbours. The trim is computed for the nominal wire load, so doubled wire loads bring back a small part of the error.
