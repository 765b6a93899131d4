* every local net's wire load doubled (the datasheet's margins under doubled wire loads, make wire2)
.param wires=2
