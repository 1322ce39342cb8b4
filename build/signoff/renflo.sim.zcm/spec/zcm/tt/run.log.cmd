cd /work/main/build/signoff/renflo.sim.zcm/spec/zcm/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.zcm/spec/zcm/tt/run.sp
