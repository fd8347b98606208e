"""LUTRA: sequential cell characterisation for IHP SG13G2."""
