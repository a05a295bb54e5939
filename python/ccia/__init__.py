"""ccia: measurements, production trim and wave files of the ccia amplifier."""
