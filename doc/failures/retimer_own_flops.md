# Retimer on own flops: edge detect polarity and sample width

The first draft of the own-flop retimer put the rising-edge detect into stage one of the fire flop as a series pull-up on captured_n and previous with parallel pull-downs, meant as their OR. That gate is their NOR, so the flop held the edge itself and the output gate, written for its complement, kept fire high between pulses (fire at 2.5 periods, sample before div). The fire flop output is now `firing`, high for the one period after a new div, and both outputs are `firing` or `sampling` ANDed with en through a NAND and an inverter.

The first `retimer` run at tt gave sample 1.98 ps short of one period at both clock rates, against 0.1 ps in the sizing deck. The sizing deck had put a second 0.15 fF on every flop output, which slowed the fall of `sampling` and hid the extra stage in the rise path of the flop. A 5-fin pull-up in the sample inverter, in place of 4, gives +0.26 ps.
