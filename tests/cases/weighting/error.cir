* weighting test: a divider whose .control writes a node that does not exist

v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k

.control
set num_threads=1
op
wrdata error.txt v(nonode)
.endc

.end
