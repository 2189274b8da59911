* electrode and its measurement-only replica

.subckt randles_cell ce re we cdl=1n
rjoin ce re 1m
rs ce double_layer 1k
cdl double_layer we {cdl}
rct double_layer we 1meg
.ends randles_cell

* the replica carries the current that the commanded potential drives through an ideal cell
.subckt randles_replica vsrc vref cdl=1n
ecommand command 0 vsrc vref 1
vreplica command sense 0
cdl sense double_layer {cdl}
rct sense double_layer 1meg
rs double_layer 0 1k
.ends randles_replica
