cd /work/main/build/signoff/renflo.sim.gain/spec/gain/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.gain/spec/gain/tt/run.sp
