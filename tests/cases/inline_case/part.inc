r1 a 0 1k
.include sub/inner.inc
