* noise_factor.inc: the noise factor with the source referred to 290 K, as
* ngspice control lines, on vectors of one point or a sweep: nm_ntot (the
* output noise, V^2/Hz), nm_nsrc (the source resistor's share of it) and
* nm_tsrc (that resistor's temperature, K; 4kT/R goes as T). Shared by
* noise_measure.inc (the NF at one frequency, with its checks) and the noise
* bench's NF curve. Leaves nm_nsrc290 (the source's share at 290 K) and
* nm_fac (F).
let nm_nsrc290 = nm_nsrc * 290 / nm_tsrc
let nm_fac = (nm_ntot - nm_nsrc + nm_nsrc290) / nm_nsrc290
