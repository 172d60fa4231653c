* BOWTI mode pins: hold and every output's code, each pin through the 2 kOhm of a driver on the
* bench's vdd, as en is driven, so a logic high rides on the supply. A bench that includes this names
* the pins hold, code0[0] code0[1] .. code3[0] code3[1] on its Xdut line, as the top names them.
* code{k} (0 to 3) is output k's code, 1 the receive current; hold (0 or 1) closes the bypass.
* The receive benches keep the defaults: hold 0, every code 1.

.param hold=0 code0=1 code1=1 code2=1 code3=1

Ehold hold_d 0 vdd 0 {hold}
Rhold hold_d hold 2k
* bit 0 of each code
Ec0_0 c0_0d 0 vdd 0 {code0-2*floor(code0/2)}
Rc0_0 c0_0d code0[0] 2k
Ec1_0 c1_0d 0 vdd 0 {code1-2*floor(code1/2)}
Rc1_0 c1_0d code1[0] 2k
Ec2_0 c2_0d 0 vdd 0 {code2-2*floor(code2/2)}
Rc2_0 c2_0d code2[0] 2k
Ec3_0 c3_0d 0 vdd 0 {code3-2*floor(code3/2)}
Rc3_0 c3_0d code3[0] 2k
* bit 1 of each code
Ec0_1 c0_1d 0 vdd 0 {floor(code0/2)}
Rc0_1 c0_1d code0[1] 2k
Ec1_1 c1_1d 0 vdd 0 {floor(code1/2)}
Rc1_1 c1_1d code1[1] 2k
Ec2_1 c2_1d 0 vdd 0 {floor(code2/2)}
Rc2_1 c2_1d code2[1] 2k
Ec3_1 c3_1d 0 vdd 0 {floor(code3/2)}
Rc3_1 c3_1d code3[1] 2k
