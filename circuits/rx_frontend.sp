* habrix front end, the drawn core and its output buffer
.subckt rx_frontend iin ibias g1 g0 outp outn vdd vss vpd
xcore iin ibias g1 g0 vop von nbias vdd vss vpd rx_core
xbuffer vop von outp outn nbias vdd vss buffer
.ends rx_frontend
