# Segmentation fault from a floating bias node

The all-behavioural settle deck crashed in ngspice as soon as an `.ic` line was present. The deck kept the 10 uA reference source of the pump although the behavioural pump has no diode on that node, so the node had no DC path. Without `.ic` ngspice ran; with it the singular operating point crashed the program instead of giving an error. The source is now written only when the transistor pump, whose diode terminates it, is in the deck.
