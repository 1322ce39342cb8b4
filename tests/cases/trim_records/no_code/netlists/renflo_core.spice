* renflo_core as extracted
