* deck with one included harness and two cell files
.include harness.inc
.tran 1n 10n
.end
