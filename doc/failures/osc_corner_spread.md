# Band range too narrow for the corners

A first ring with 40 nm main devices and a fixed capacitor on each node ran 1.81 GHz at the typical corner, 1.23 GHz at the slow corner and 2.66 GHz at the fast corner. With the capacitors scaled by the corner (1.2 slow, 0.8 fast) the two extremes differ by 3.2 times, so a bank covering 0.75 to 1.75 GHz at the typical corner left the slow corner below 1.25 GHz in band 0 and the fast corner above 0.995 GHz in band 63.

Most of the spread came from the ideal capacitors following the corner together with the devices. The node load of band 0 is now the gate of the next stage, with main devices 150 nm long, so it does not scale with the capacitor corner, and the slow-to-fast spread of band 0 falls to about 1.8 times. The bank then needs a range of about 3.3 times at the typical corner (0.52 to 2.0 GHz at the ends of the control range). Because the bank is binary, its step at band 0 is about 3.6% at the typical corner and 5% at the slow corner, so the span of each band is set to about 11.5% at the slow corner, which puts the gain at the centre of the control range near 1 GHz/V, two and a half times the planned 400 MHz/V.
