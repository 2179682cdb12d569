* resistor on the port of the sweep bench
* The test fills in the resistance and the path of the bench body.

.subckt resistor RFIN VOUT VSS
R1 RFIN VSS {ohm}
R2 VOUT n1 1k
R3 n1 VSS 1k
C1 VOUT VSS 1p
C2 n1 VSS 1p
.ends resistor

XDUT rfin vout 0 resistor

.param cout=1p rout=1k
.param ic_vout=0 ic_n1=0
.ic v(vout)={ic_vout} v(xdut.n1)={ic_n1}

.control
set restart_params = ( ic_vout ic_n1 )
set restart_nodes = ( vout xdut.n1 )
.endc

.include {body}

.end
