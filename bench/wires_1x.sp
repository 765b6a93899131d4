* wire loads as estimated
.param wires=1
