settle instants for the plot reader
.control
meas tran residue_early_v find residue at=250n
meas tran residue_final_v find residue at=700n
.endc
.end
