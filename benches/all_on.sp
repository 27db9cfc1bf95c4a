* all four enables held high through a gate-like source resistance
Ven en 0 {vdd}
Ren1 en en1 200
Ren2 en en2 200
Ren3 en en3 200
Ren4 en en4 200
