* garbled output: a value that is not a number
V1 a 0 dc 1
R1 a 0 1k
.control
op
echo "nf_db = nan"
let gain_db = 3
print gain_db
.endc
.end
