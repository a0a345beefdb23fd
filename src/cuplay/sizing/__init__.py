"""Device sizing data: gm/ID lookup tables of the kit's transistors."""
