output Y !A
drive 4
