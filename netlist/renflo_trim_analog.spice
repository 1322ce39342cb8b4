* renflo_trim_analog: the trim's level shifters, DAC, comparator and search load
.include renflo_level_up.spice
.include renflo_level_down.spice
.include renflo_trim_dac.spice
.include renflo_trim_comp.spice
.include renflo_trim_load.spice

.subckt renflo_trim_analog VDD VSS VCCD AGND NBIAS PBIAS PCASC OUTP OUTN SENSE TRIMA TRIMB
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_EN TRIM_CLK CMP

* 1.8 V logic in
xup0 VDD VCCD VSS TRIM0 d0 renflo_level_up
xup1 VDD VCCD VSS TRIM1 d1 renflo_level_up
xup2 VDD VCCD VSS TRIM2 d2 renflo_level_up
xup3 VDD VCCD VSS TRIM3 d3 renflo_level_up
xup4 VDD VCCD VSS TRIM4 d4 renflo_level_up
xup5 VDD VCCD VSS TRIM5 d5 renflo_level_up
xupen VDD VCCD VSS TRIM_EN enable renflo_level_up
xupclk VDD VCCD VSS TRIM_CLK strobe renflo_level_up

* DAC into the sense preamplifier's folding nodes
xdac VDD VSS AGND PBIAS PCASC d0 d1 d2 d3 d4 d5 TRIMA TRIMB renflo_trim_dac

* comparator on the pin-side sense node, and its decision out
xcomp VDD VSS NBIAS enable strobe SENSE AGND decision renflo_trim_comp
xdown VCCD VSS decision CMP renflo_level_down

* search load
xload VDD VSS AGND OUTP OUTN enable renflo_trim_load

* wire loads: the shifters sit beside the core's edge, the DAC and comparator
* inside its boundary
cw1 d0 VSS 30f
cw2 d1 VSS 30f
cw3 d2 VSS 30f
cw4 d3 VSS 30f
cw5 d4 VSS 30f
cw6 d5 VSS 30f
cw7 enable VSS 50f
cw8 strobe VSS 30f
cw9 decision VSS 30f
cw10 SENSE VSS 20f
cw11 TRIMA VSS 20f
cw12 TRIMB VSS 20f

.ends renflo_trim_analog
