cd /work/main/build/signoff/renflo.sim.loop/spec/loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.loop/spec/loop/tt/run.sp
