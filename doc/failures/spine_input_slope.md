# Spine mismatch set by a slow input edge

The first spine sizing used one repeater size for every stage. Doubling that size from 24 to 48 fins cut the
spine's own contribution to the quadrature spacing spread at lane 3 by only about a quarter in an exploratory
mismatch run, where area alone predicts 30%. The first stage sat on a small source (a kit inverter of 3 fins
standing in for the 4-fin ckbuf), so a larger first stage slowed the input edge, and the threshold offset of
the first stage turned into more delay spread.

The fix builds every stage from parallel spine_repeater units. The first driver is a single 24-fin unit, the
later drivers are two units and the wire stages four, so the load on each ckbuf stays near a fanout of six
while the stages that drive the wire are large.
