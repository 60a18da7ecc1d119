# Noise budget stopped the planted DAC fault

The planted DAC fault (bit-7 source drawn with the fins of bit 6) was not caught in the first CI run with the noise budget in the model bench. The budget's front-end noise run checked that the DAC at code 128 sinks twice the pump's current, within 25%, to catch a deck that does not steer or fire. The faulty DAC sinks about as much as the pump, so the check stopped the whole model bench, and `cancellation_match` gave no value instead of failing, which signoff does not count as caught.

A check of a deck's wiring must not reject a circuit that works badly. It now asks only that the DAC sink at least a quarter of the pump's current, which a DAC that does not fire or is steered to `dump` cannot. The patched copy's model bench at tt then ran through, with a 27.2% gain error against the 5% limit, and the next CI run caught all three faults.
