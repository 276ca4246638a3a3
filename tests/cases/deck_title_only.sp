* a deck of one title line and no circuit, for tests/conditions.test
.end
