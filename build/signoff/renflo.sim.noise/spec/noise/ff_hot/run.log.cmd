cd /work/main/build/signoff/renflo.sim.noise/spec/noise/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.noise/spec/noise/ff_hot/run.sp
