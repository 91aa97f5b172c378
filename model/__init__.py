"""dtf5 model: per-position line factors, the tap exponent, DC prediction and trim."""
