* Packet-size codes of the benches other than the trim benches, nearest 10 fC at tt
.param code_p=37
.param code_n=38
