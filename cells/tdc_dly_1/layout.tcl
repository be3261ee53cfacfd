tc::begin tdc_dly_1 $sizes
tc::stages {
    {input A output mid nmos MN1 pmos MP1}
    {input mid output X nmos MN2 pmos MP2}
}
tc::pin A input
tc::pin X output
