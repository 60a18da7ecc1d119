# Model time truncated to whole picoseconds

In the first filter model the loop locked 0.8 ps off and lost about 37 aC of charge on Cs each cycle. Verilator compiles `$realtime` multiplied by a real as an integer cast, so every event time was truncated to whole picoseconds; `real'($realtime)` truncates too, while a sum or a quotient does not.

Every model and bench now reads `$realtime` into a real variable before scaling it. The model smoke bench's 1.0005 ns DN pulse catches the truncation, where a 2 ns pulse cannot, because the errors at its two edges cancel.
