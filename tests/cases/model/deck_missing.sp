Deck with an include that is not there
.include $ROOT/benches/no_such_file.inc
.end
