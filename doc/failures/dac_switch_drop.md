# DAC charge compressed at full code in the slow corner

At ss with `out` at 0.2 V the DAC charge per code fell from 1.24 fC below code 128 to 1.18 fC above it, a nonlinearity of 1.7 LSB, and the gain error against the pump reached -4.4% (dac bench, first sizing). Four times Icp flowed through an out switch of 64 fins, twice the current density of the DN switch, and the drop took the 40 nm sources of the DAC out of saturation.

The fix doubles the out and dump switches to 128 fins, so that code 255 runs them at the density of the DN switch, and gives each code switch one fin for every source fin.
