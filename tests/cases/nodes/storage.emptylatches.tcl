latches {}
nets {
    clock {ck ckb}
}
