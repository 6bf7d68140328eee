# A node off the edge's path failed the kick check

The first ss run of the model bench with kicked weights stopped with "kick weight of xdiv.x0.a is -0.00 of its window weight". At ss the input latch node `a` of the divider's first stage crosses half the supply between the stage's clock edge and its output edge, so the bench weighted and kicked it, but a charge there does not move the divided edge. The check then required every ratio to lie between 0 and 2. A ratio near zero is a measurement, not a fault, so the check now fails only on a ratio of 2 or more in size, which no node can reach if its kick and its held current are read right.
