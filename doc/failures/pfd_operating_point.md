# pfd flops undefined at the operating point

With en high at time zero, the operating point of the pfd bench took most of the run time and the
first transient steps failed at the first ref edge. The likely cause is that the two flops had no
defined state at time zero. The bench now starts with en low, which holds both flops reset at the
operating point, and raises en after 1 ns. The loop's sequencer starts the same way, with the pfd
disabled during band search and trim.
