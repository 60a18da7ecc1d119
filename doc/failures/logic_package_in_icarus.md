# Calibration constants read as floating nets in Icarus

The reset test saw the band search stop after its first trial: the band stayed at 32 for the whole run, and the window counter's wait never ended. Verilator ran the same logic correctly.

The band search, level search and trim took their waits and window lengths from the package `ronspire_calibration` through a wildcard import. Icarus 13 does not resolve names imported from a package into a port connection or an expression; it made each one an implicit one-bit net, so the window counter saw a wait of Z and counted from an unknown value.

The modules now name every constant with its package, `ronspire_calibration::ForcedSettleCycles`, which Icarus resolves, and the band search drives its wait from a named signal. The reset test also checks that the band search forces level 26 and moves past its first trial.
