cd /work/main/build/signoff/tahr_fda.sim.cl/spec/cl/tt_1v20_27c && stdbuf -oL ngspice -b /work/main/build/signoff/tahr_fda.sim.cl/spec/cl/tt_1v20_27c/run.sp
