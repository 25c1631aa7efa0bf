model test deck: an unknown model stops the run
v1 a 0 2
q1 a a 0 nosuchmodel
.control
op
let half = v(a)
print half
.endc
.end
