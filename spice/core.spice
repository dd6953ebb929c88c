* hingeramp core
.subckt core VDD VSS EN X FB OUT VREFF NBIAS PBIAS ACT ACTB SXA SXB SGA SGB TEND
xcsa VDD VSS EN X FB OUT VREFF NBIAS csa
xdischarge VDD VSS X OUT VREFF NBIAS PBIAS ACT ACTB SXA SXB SGA SGB TEND discharge
.ends core
