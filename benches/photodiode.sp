* photodiode bench model
* the light source is placed by each testbench from the cathode into anode, which carries the 300 fF junction
.subckt photodiode anode iin cathode
cpd anode cathode 300f
rpd anode iin 10
.ends photodiode
