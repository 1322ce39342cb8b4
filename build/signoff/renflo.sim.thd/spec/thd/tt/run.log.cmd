cd /work/main/build/signoff/renflo.sim.thd/spec/thd/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.thd/spec/thd/tt/run.sp
