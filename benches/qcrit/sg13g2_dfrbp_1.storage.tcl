latches {
    master {net6 net4}
    slave {net5 net2}
}
in_phase {net4 net5}
nets {}
