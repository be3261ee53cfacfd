nets {
    clock {ck ckb}
}
