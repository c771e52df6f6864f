"""SKY130 layout primitives, each drawn by one generator in both views."""
