* renflo_trim_dac from its schematic
