cd /work/main/build/signoff/renflo.sim.offset/spec/offset/tt_sample_6 && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.offset/spec/offset/tt_sample_6/run.sp
