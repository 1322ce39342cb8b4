cd /work/main/build/signoff/renflo.sim.iq/spec/iq/tt && stdbuf -oL ngspice -b /work/main/build/signoff/renflo.sim.iq/spec/iq/tt/run.sp
