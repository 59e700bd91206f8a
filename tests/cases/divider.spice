* divider with an exact operating point
vsupply top 0 1
rupper top mid 1k
rlower mid 0 1k
.end
