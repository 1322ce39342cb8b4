cd /work/main/build/signoff/renflo.sim.noise/spec/noise/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.noise/spec/noise/tt/run.sp
