# Ring and buffer mismatch dominate the quadrature spread

The quadrature_mismatch row fails. In the mismatch bench at tt (ring, eight ckbufs, spine and lane loads, every
device given its own threshold offset of 20 mV sigma for one fin of minimum length, scaled by area), the
worst spacing error at lane 3 over the 30 seeds was 6.5 ps, and 16 of the 30 seeds exceeded the 4 ps limit.
The seeds ran as two halves of 15, each giving its own sigma.

| point | sigma of the four spacings, seeds 1 to 15 | seeds 16 to 30 | worst of 30 seeds |
|---|---|---|---|
| ckbuf outputs (spine inputs) | 3.6, 4.3, 5.1, 3.8 ps | 3.1, 3.3, 3.6, 2.6 ps | 8.6 ps |
| lane 3 | 2.6, 2.3, 3.5, 2.7 ps | 2.6, 2.3, 2.6, 1.9 ps | 6.5 ps |

The plan budgets 1.0 ps per spacing in total, of which ring and buffers share about 0.7 ps. The spread at the
ckbuf outputs is about five times that. The likely cause is the small devices in the path (2 and 4 fins in the
ckbuf, single fins in the ring's control mirror), whose threshold offsets of 10 to 20 mV act on slow edges.
The split between ring and buffers was not measured.

The spine cross-couples true and complement at every stage, which removes part of the skew between i and ib (and q and qb), so the spread at lane 3 is smaller than at its inputs. In an exploratory run with
PWL edges into the ckbufs, the difference between lane 3 and the spine inputs was about 0.8 ps rms per spacing.

The fix lies in the ckbuf and ring sizing, and the row stays open until they are resized.

Three later attempts, each bench `spine_mc` at tt over the same 30 seeds (`signoff sim`):

| Attempt | worst at lane 3 | sigma per spacing at lane 3 |
|---|---|---|
| ring control mirror at 20 nm | 6.69 ps | |
| ring scaled ten times for its phase noise share, buffers of the first cut | 6.30 ps | 2.3 to 2.9 ps |
| ring ten times and `ckbuf` four times larger (8 and 16 fins) | 3.18 ps | 1.2 to 1.4 ps |

The ring's own part was too small to separate once it was ten times larger; the buffers' part halved with four times the fins, as threshold mismatch predicts. The row is met with the last one, but the sigma per spacing is still above the plan's 1.0 ps, so a fresh set of 30 seeds would exceed 4 ps in about a quarter of sets (Gaussian, independent spacings), against under 1% at the budget.
