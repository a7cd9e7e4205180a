"""Layout primitives: MOS rows, the cross-coupled pair, MiM unit arrays and guard rings."""
