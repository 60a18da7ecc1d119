# A bench deck named like a level in spice/

In the first CI run after the divider bench became a plain deck, the lock bench failed at every corner as its ten-cycle run started: "Could not find include file divider_setup.sp". The lock deck includes `spice/pll_core.sp`, whose `.include divider.sp` ngspice resolved to the divider bench's new deck `benches/divider.sp`, in the lock deck's own folder, instead of the level beside `pll_core.sp`. The spine bench's `benches/spine.sp` stood in the same way for `spice/spine.sp`, which `spice/ronspire.sp` includes.

Fix: the bench decks are `benches/divider_steps.sp` and `benches/spine_phases.sp`, and no deck in `benches/` takes the name of a level in `spice/`. The lock deck, filled from that CI run's tt folder with a 0.3 ns stop, then ran by hand to its end.
