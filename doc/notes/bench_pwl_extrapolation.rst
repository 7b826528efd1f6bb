Photocurrent ramps that kept rising
===================================

The first wake run of the whole channel at tt calibrated in 0.64 us and then missed 29 of 101 encoder samples, with Q stuck through most of each half period. The TIA outputs and inputs sank toward 0 V while the LED was on.

The cause was in the benches. A pwl() table inside a B-source extrapolates its last segment instead of holding its last value, unlike the PWL of an independent source. The common-mode photocurrent, meant to ramp from 0.1 uA to 1 uA and stay there, kept rising at 9 uA per unit of the bench timer, reached several microamperes a diode and pulled the TIA input common mode below the headroom of its input pair. The offset bench had the same fault in its common-mode and ramp tables.

Every B-source table in the wake and offset benches now ends on a flat point far beyond the run. The same wake run also printed rf_kohm and the bench times on one line from two plots, which ngspice prefixes with the plot names, so the measurement could not find them. Each is now printed on a line of its own.
