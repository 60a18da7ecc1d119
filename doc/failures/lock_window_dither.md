# Lock declared on a slipping loop

The first window test of the lock detector sampled the reference level at each divider edge and counted a miss only after four edges in a row fell outside the reference's high half, to ride over edges that the modulator's p of -2 puts next to the reference edge. In the logic bench a loop 0.05% off with its pump dead showed lock 35 us after it closed.

The divider edges carry p between -2 and +2 periods, so while the loop drifted past the window's end some edges still fell inside it, and they broke every run of four misses. The test's window was in effect about 3.6 ns wider than the reference's high half, and the loop stayed inside it for more than the 1,024 cycles that declare lock.

The window test now judges every edge whose p is -1.5 or more and skips the rest: such edges fall at least half a period after the reference edge, so no sample is marginal, and one miss is enough. The modulator registers an `early` flag with the code, and it passes through two flops beside the reference sampler so that flag and sample belong to the same edge. The slipping loop now never shows lock in the bench's 200 us, with 207 misses, and the locked cases never lose lock.
