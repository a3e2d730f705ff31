* Board clock buffer

* one inverter of the board's clock buffer, on the board's own clock supply
.subckt board_inverter a y sup w=1
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xp y a sup sup sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
.ends board_inverter
