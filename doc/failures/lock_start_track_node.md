# Lock run corrects the ring's frequency, not the reference's offset

With the tracking path in `pll_core`, the ten-cycle lock run moved `vctrl` down at every corner (correction sign -1 in the CI run of c867469, and again at tt and ss on 5db63a6 with `vtrack` held through 5 kOhm and `vctrl` held for the first 5 ns). The bench places the reference edges 200 ps early against the divider edges that its start run predicts, and the loop should pull `vctrl` up.

Cause, from the edges of the start run and the ten-cycle run at tt (`signoff sim` of the lock bench on 5db63a6) and short by-hand runs of both decks at the same control voltage: the ten-cycle run's ring was 220 ps ahead of the start run's after its first two periods, and about 0.07% faster after that. In the ten-cycle run `vtrack` carries the track cell's 150 pF and its preset, so it stays at vdd / 2. In the start run `vtrack` had only the 5 kOhm to vdd / 2, started at 0 V under `uic`, and took the rails' ripple through the ring's 840 gate fins. The divider edges then came about 0.28 periods earlier than the references expected, which swamped the 0.225-period offset, and the loop corrected that phase and frequency error. Counting the start run's ring from 8 ns, after its rails had settled, cut the frequency error (at ss the sign stayed -1, with `vctrl` 0.94 mV down instead of 4.3) but left the early phase.

Fix: the start run carries a 150 pF capacitor on `vtrack`, preset at vdd / 2, as the track cell has. A short run of it at tt then put the ring within 1 ps of the ten-cycle run's after two periods, drifting 0.4 ps a period. The start run now counts its ring from 4 ns over 12 periods, and the bench counts the ring again at the corrected voltage, since one correction with the fitted gain left it 640 ppm fast at ss. With these, the lock bench by `signoff sim` on 36e02ed gives sign +1 with 0 count errors at every corner: `vctrl` 0.72, 0.60 and 0.05 mV up in ten cycles at tt, ss and ff. At ff the loop pulls the phase in fastest, and the last cycles' negative phase error takes most of the first cycles' charge back.

The ring counts of the other benches (`ring_fit.sp`, `osc.sp`) hold `vtrack` through 5 kOhm without the capacitor. In a by-hand run of `ring_fit.sp` at tt, presetting `vtrack` moved the counted frequencies by at most 0.01%; the ripple's 0.07% is left in those counts.
