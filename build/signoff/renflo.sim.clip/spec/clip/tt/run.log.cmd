cd /work/main/build/signoff/renflo.sim.clip/spec/clip/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.clip/spec/clip/tt/run.sp
