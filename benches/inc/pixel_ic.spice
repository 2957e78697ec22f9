* The pixel pair's start, as in an array that was running: each photodiode and floating diffusion
* at vrd (2.0 V), as the last photodiode reset left them (reset feedthrough not modelled); from
* the all-off operating point they would start near 0 V, the photodiodes at a full well. Row 0,
* which resets both nodes, is not read.
* The floating diffusions are reached under the bench aliases fda and fdb, each tied by 0 V
* sources to the node's name in the schematic core (xdut.xcore.xpa.fd) and in the extracted one
* (xdut.xcore.xpa_fd); the source whose name is not in this run's core ends on a net of its own
* that nothing else touches (as in the noise bench). With the photodiodes alone started at 2.0 V
* and the floating diffusions left near 0 V by the operating point, more mismatch samples found
* no operating point at all (docs/failures.md, "Operating point of rejection sample 2").
vq_fda_s fda xdut.xcore.xpa.fd dc 0
vq_fda_x fda xdut.xcore.xpa_fd dc 0
vq_fdb_s fdb xdut.xcore.xpb.fd dc 0
vq_fdb_x fdb xdut.xcore.xpb_fd dc 0
.ic v(pd_a)=2.0 v(pd_b)=2.0 v(fda)=2.0 v(fdb)=2.0
