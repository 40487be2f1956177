* Chala testbench drive: source impedance and trim pins
.param trim_code=8 source_noise=1

* 10 kohm differential source, driven from src_p and src_n by the deck
Rsource_p src_p inp 5k noisy={source_noise}
Rsource_n src_n inn 5k noisy={source_noise}

* trim code as 1.8 V CMOS levels that follow the supply ramp
Etrim3 trim3_drive 0 vdd 0 {floor(trim_code/8)}
Etrim2 trim2_drive 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
Etrim1 trim1_drive 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
Etrim0 trim0_drive 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* enable as a 1.8 V CMOS level that follows the supply ramp
* It is high throughout unless a deck sets en_start = 0 and the time of its
* rise, en_rise, or drops it at en_drop for en_off (and at en_drop2 for
* en_off2), with 10 ns edges, each low time taken at half the supply.
.param en_start=1 en_rise=1
.param en_drop=1 en_off=1u en_drop2=2 en_off2=1u
Ven_level en_level en_toggle pwl(0 {en_start} {en_rise} {en_start} {en_rise + 50n} 1)
Ven_toggle en_toggle 0 pwl(0 0 {en_drop - 5n} 0 {en_drop + 5n} -1 {en_drop + en_off - 5n} -1
+ {en_drop + en_off + 5n} 0 {en_drop2 - 5n} 0 {en_drop2 + 5n} -1 {en_drop2 + en_off2 - 5n} -1
+ {en_drop2 + en_off2 + 5n} 0)
Ben en_drive 0 v = v(vdd)*v(en_level)
Ren en_drive en 1k
