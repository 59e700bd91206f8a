* current into a node with no dc path, solved only by the transient fallback
i1 0 float 1u
c1 float 0 1n
.end
