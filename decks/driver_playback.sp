* vane-load driver playback: a tabulated output stage copied onto each pi load
* table2d gives I(Vd, Vo) as a current and Cm, Co as voltages in fF on nodes m* and c*; the 1 fF
* sense capacitors turn dVd/dt and dVo/dt into the branch currents of vdsense and vc*
* table2d sinks a positive table value from its output node, hence gain=-1 on the current
.model stage_current table2d (file="current.table" gain=-1)
.model stage_miller table2d (file="miller.table" gain=1e15)
.model stage_output table2d (file="output.table" gain=1e15)
.options @OPTIONS@
vd d 0 pwl(@DRIVE@)
cdsense d dsense 1f
vdsense dsense 0 0
@LOADS@
.control
set num_threads=1
@POINTS@
.endc
.end
