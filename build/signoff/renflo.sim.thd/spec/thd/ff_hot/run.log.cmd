cd /work/main/build/signoff/renflo.sim.thd/spec/thd/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.thd/spec/thd/ff_hot/run.sp
