# Header mirrors set the starved ring's phase noise

The starved ring at the size that set its tuning (80-fin stages, 32-fin control and 120-fin track footers, each header mirrored 4 to 1) gave -90.3 dBc/Hz at 1 MHz free-running, band 12 at tt and 0.285 V, from the ring's own kick transient and `.noise` at four bias points (`benches/noise_ring.py` by hand, with the first kick's fit still bent, see the note on the starved rails' settling). The track header's mirror branch made 66% of that (the 22-fin device on `vtrack` 37%, the 30-fin diode 29%) and the track header itself 9%. The ring before the tracking path had the same 4 to 1 mirror on `vctrl`, but fixed devices carried much of its current; in the starved ring the track header carries most of it.

A mirror of ratio k puts k times its branch's noise power into the ring, for the same header current. Fix: both header mirrors are 1 to 1, which costs each header's current again in its branch, and every device and capacitor of the ring is four times larger, with the kick charges. The same measurement then gave -99.7 dBc/Hz at 1.126 GHz, the track header and its mirror still 55% of it.
