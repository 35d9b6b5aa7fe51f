lone rppd against 4kTR in .noise
.options sparse

iprobe 0 node dc 1n ac 1
xres node 0 0 rppd w=2u l=20u b=0

.control
set noaskquit
op
let r_ohm = v(node)/1n
noise v(node) iprobe dec 1 1k 1k 1
setplot noise1
let en_nv = onoise_spectrum*1e9
let kt4r_nv = sqrt(4*1.380649e-23*(273.15+27)*op1.r_ohm)*1e9
print op1.r_ohm en_nv kt4r_nv
.endc
.end
