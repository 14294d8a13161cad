cd /work/main/build/signoff/tahr_fda.sim.ol/spec/ol/tt_1v20_27c && stdbuf -oL ngspice -b /work/main/build/signoff/tahr_fda.sim.ol/spec/ol/tt_1v20_27c/run.sp
