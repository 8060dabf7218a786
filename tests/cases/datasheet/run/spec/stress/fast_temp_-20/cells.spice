* The cells of the bench
* wetcoil_core, extracted by Magic
* wetcoil_steer, extracted by Magic
* wetcoil_trim_switch, extracted by Magic
* wetcoil_bias, extracted by Magic
