cd /work/main/build/signoff/renflo.sim.loop/spec/loop/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.loop/spec/loop/ff_hot/run.sp
