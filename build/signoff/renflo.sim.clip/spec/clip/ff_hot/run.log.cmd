cd /work/main/build/signoff/renflo.sim.clip/spec/clip/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.clip/spec/clip/ff_hot/run.sp
