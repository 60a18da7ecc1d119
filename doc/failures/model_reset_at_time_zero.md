# Filter model pulled down before the first reference edge

In the logic bench the loop that slips 0.05% with a dead pump showed lock at 23.7 us. Its control voltage had closed at 0.3498 V in place of the forcing level's 0.35 V, so the ring ran 0.02% fast in place of 0.04%, slow enough to pass the lock tests.

Verilator simulates two states, so the controller's reset synchronisers start at 0 and never fall: the flops take their reset values only at the first reference edge, 5 ns into the run. Until then the level was 0, and the filter model forced C1 toward 0 V through R1 + R1/8 for 5 ns, 1.2 mV below its start, which C1 had not recovered when the loop closed.

The logic and model benches now give the reference a rising edge at time zero, so the controller is in reset, at level 32, from the start. The model bench's lock times moved by under 0.1 us.
