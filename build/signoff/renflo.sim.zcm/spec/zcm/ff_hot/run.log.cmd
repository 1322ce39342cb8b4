cd /work/main/build/signoff/renflo.sim.zcm/spec/zcm/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.zcm/spec/zcm/ff_hot/run.sp
