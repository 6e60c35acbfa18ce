* Stand-in for a kit resistor: a primitive inside a subcircuit with a body terminal
.subckt unit_res A B BODY r=1k
rbody A B {r}
.ends
