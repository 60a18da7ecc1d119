# fire pulse shorter than one period

With an output NOR of a 2+2-fin PMOS stack and 2-fin NMOS, fire was 6.7 ps shorter than one ck period
at both 1.0 and 1.25 GHz. fire rises through the PMOS stack when the fire flop's QN falls and falls
through the NMOS when QN rises, and the stack was the slower of the two. A 1-fin NMOS overshot to
6.9 ps long, and a 4+4-fin stack with a 2-fin NMOS gave 1.8 ps long. The driver is now a 3+3-fin
stack with a 2-fin NMOS: fire is 1.2 ps short at tt, 3.3 ps short at ss and within 0.1 ps at ff, at
both clock rates. The error is a fixed time, so it is 0.4% of a period at 1.25 GHz in the worst case.
