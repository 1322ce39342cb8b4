* renflo_bias from its schematic
