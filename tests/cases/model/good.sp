model test deck: two values on a divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
.control
set numdgt = 12
op
let half = v(b)
print half
.endc
.end
