* pacsi memory core: bias source, coarse and fine memory with its switches, gain boost
.include pacsi_bias.spice
.include pacsi_memory.spice
.include pacsi_boost.spice

.subckt pacsi_core vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref
xbias vdd vss iref sum vbn vbp vref aj vcb pacsi_bias
xmemory vss in sum drain hold p1c p1 p2 p2b p2d gc gf pacsi_memory
xboost vdd vss sum drain vbp vcg pacsi_boost

.ends pacsi_core
