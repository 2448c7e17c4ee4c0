# drum-gauge

SKY130 delta-sigma shunt monitor (in progress).
