cd /work/main/build/signoff/mekchop.sim.channel/spec/channel/tt && stdbuf -oL ngspice -b /work/main/build/signoff/mekchop.sim.channel/spec/channel/tt/run.sp
