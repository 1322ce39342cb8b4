cd /work/main/build/signoff/renflo.sim.iq/spec/iq/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.iq/spec/iq/ff_hot/run.sp
