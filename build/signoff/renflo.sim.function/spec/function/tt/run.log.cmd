cd /work/main/build/signoff/renflo.sim.function/spec/function/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.function/spec/function/tt/run.sp
