# pump2 with a MOS capacitor under each unit of stage 2's flying capacitors
# Each NMOS is two fingers of 25.3 um by 11.8 um, close to the room that the floorplan leaves under a 28 um unit.
# Two long fingers keep the extracted block faster to simulate than four short ones.
base = "../../../designs/pump2.toml"

[sizing.moscap]
width = 25.3
length = 11.8
fingers = 2
