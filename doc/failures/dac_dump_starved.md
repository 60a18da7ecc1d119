# Dump node sagged under the DAC idle current

Between pulses the DAC sinks its whole current, up to four times Icp at code 255, from `dump`. The first dump buffer could source at most twice Icp with only one of its pairs conducting, and `dump` fell 130 mV below `out` at 0.2 V (code 255, tt, dac bench).

The fix has two parts. `qnc_dac` now feeds twice Icp into `dump` from a PMOS mirror of `vbn`, which is its idle current at the centre code 128, and turns the feed off with `en`. The buffer in `cp` takes only the difference, up to twice Icp either way plus one Icp during a pump pulse, and its tails and mirror ratio were raised so that each pair alone can deliver three times Icp.
