# T0 to T2 appear in no function, so the arc from A gets one when a trim code
output Y !A
drive 1
