cell sg13g2_buf_1 {
    output X A
    drive 1
}
cell sg13g2_inv_4 {
    output Y !A
    drive 4
}
cell sg13g2_inv_1 {
    output Y !A
    drive 1
}
