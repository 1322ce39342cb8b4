cd /work/main/build/signoff/renflo.sim.startup/spec/startup/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.startup/spec/startup/ff_hot/run.sp
