* core with a transfer gate on pd, as Magic writes it
.subckt core vdda vss pd tx xpix_fd
X4 xpix_fd tx pd vss sg13_hv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.45u
X5 vrst rst xpix_fd vss sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u
Cw1 pd tx 8.18e-18
Cw2 vss pd 28.75aF
Cw3 pd xpix_fd 0.01536f
Cw4 tx xpix_fd 3e-17
.ends core
