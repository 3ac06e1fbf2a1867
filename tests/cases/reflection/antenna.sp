* bench antenna and rectifier for the reflection cases
vsource source 0 dc 0 ac 1
rsource source coil 43.75
rcoil coil inner 6.25
lantenna inner antenna 43.5n
vsense antenna sense 0
rrectifier sense rf 50
