* renflo_output from its schematic
