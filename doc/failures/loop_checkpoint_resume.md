# Settle run stopped at its first checkpoint

The settle deck stopped the transient every 200 ns (`stop when time = ...`), wrote its waveforms and resumed, so that a run cut by its time limit would still leave data. With the transistor front end at tt, every `resume` failed at once with "Timestep too small; time = 2e-07", trouble named at `vctrl`, and the bench reported an aborted run after spending its time limit. The behavioural cases had run through the same checkpoints. The deck now runs the transient in one piece and writes its waveforms at the end.
