* Two levels of hierarchy with a card split around a comment
.subckt stage in out params: r=1k
r1 in
* split card
+ mid {r}
c1 mid gnd 1p $ to ground by name
e1 out 0 mid 0 1
rload out 0 1meg
.ends stage
.subckt chain a b
xs1 a m stage r = 2k
xs2 m b stage
.ends chain
