v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tgate"
template="name=XS1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
L 4 -20 -30 -20 -15 {}
L 4 -20 15 -20 30 {}
B 4 -20 -15 20 15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=EN dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=ENB dir=in}
B 5 -22.5 -32.5 -17.5 -27.5 {name=VDD dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=VSS dir=inout}
T {@name} 22 -28 0 0 0.2 0.2 {}
