* behavioural termination
.subckt termination rxp rxn vdd vss
bmid mid vss v = v(vdd, vss)/2
rp rxp mid 200
rn rxn mid 200
.ends termination
