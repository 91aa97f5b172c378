"""dtf5 model: tap blocks, line factors, pulse response, noise, mismatch and trim."""
