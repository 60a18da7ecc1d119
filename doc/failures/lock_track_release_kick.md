# vtrack's kick when the lock run releases the track cell

With the 5 kOhm hold dropped and the track cell's named nodes preset from its own operating point at the run's c1 and level (`benches/lock_track.sp`), `vtrack` in the ten-cycle run stood 82 uV above vdd / 2 at the first counted cycle at tt: 43 uV at the first time point, 77 uV after 0.5 ns, then 78 to 85 uV over the run (`signoff sim signoff/ronspire.toml lock --corner tt`, `vtrack_start_error_uv`). The loop still corrected the right way (sign +1, no count errors, `vctrl` +783 uV against +719 uV held). The start run's `vtrack` sits 22 uV above vdd / 2 (the start deck by hand with `v(vtrack)` saved), so at the track gain of 7.8 GHz/V the released ring ran about 0.04% faster than the start run had counted.

Cause: the uic start. The devices' internal nodes (`#di` and `#t` of each OSDI instance, `n.xcore.xtrack.*`) start at 0 V, and `.ic` does not reach them ("IC on non-existent node"). The track cell alone from the same presets, with c1 and the levels from sources, lifted `vtrack` 49 uV in 0.5 ns and 54 uV in 5 ns; the rest came with the ring's rails, which also rise from 0 V.

Fix: hold `vtrack` at vdd / 2 through the same 5 ns switch as `vctrl`, as the run already does for the ring's start. The cell alone then moved `vtrack` 17 uV in the next 100 ns. In the lock run `vtrack` started the counted cycles 3.5 uV above vdd / 2 and moved -4.2 uV over the ten cycles; the correction sign stayed +1 with no count errors, and `vctrl` rose 1,318 uV. The 22 uV that the start run keeps on its 5 kOhm and 150 pF is now the difference between the two runs, about 0.015% of ring frequency.
