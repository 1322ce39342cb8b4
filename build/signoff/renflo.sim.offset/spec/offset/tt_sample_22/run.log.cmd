cd /work/main/build/signoff/renflo.sim.offset/spec/offset/tt_sample_22 && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.offset/spec/offset/tt_sample_22/run.sp
