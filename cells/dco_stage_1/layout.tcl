tc::begin dco_stage_1 $sizes
tc::stages {
    {input A output Y nmos MN1 pmos MP1}
    {gate Y varactors {MV0 T0 MV1 T1 MV2 T2}}
}
tc::pin A input
tc::pin T0 input
tc::pin T1 input
tc::pin T2 input
tc::pin Y output
