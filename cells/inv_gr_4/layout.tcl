tc::begin inv_gr_4 $sizes
tc::stages {
    {input A output Y nmos MN1 pmos MP1}
}
tc::pin A input
tc::pin Y output
