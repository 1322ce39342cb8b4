cd /work/main/build/signoff/renflo.sim.gain/spec/gain/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.gain/spec/gain/ff_hot/run.sp
