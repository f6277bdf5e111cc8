// Okavi behavioural model: replica-loop V-I converter, eight main units, quad and LO path

`include "disciplines.vams"
`include "constants.vams"

module okavi(VDD, VSS, BBP, BBN, LO, RFP, RFN);
    inout VDD, VSS, BBP, BBN, LO, RFP, RFN;
    electrical VDD, VSS, BBP, BBN, LO, RFP, RFN;
    electrical XP, XN, YP, YN, G, LAG;

    // feedback network
    parameter real r1 = 535 from (0:inf);
    parameter real r2 = 10e3 from (0:inf);

    // converter units
    parameter real n = 8 from (0:inf);
    parameter real gm = 2.5e-3 from (0:inf);
    parameter real itail = 500e-6 from (0:inf);
    parameter real itail_main = 4e-3 from (0:inf);
    parameter real isat = 500e-6 from (0:inf);
    parameter real isat_main = 4e-3 from (0:inf);
    parameter real cubic = 0 from [0:inf);
    parameter real ioffset = 0;

    // amplifier A
    parameter real a0 = 1e3 from (0:inf);
    parameter real fpole = 100e3 from (0:inf);

    // LO driver and quad
    parameter real tlag = 100e-12 from (0:inf);
    parameter real vedge = 0.1 from (0:inf);
    parameter real voverlap = 0 from [0:inf);
    parameter real vlow = 0;
    parameter real vhigh = 1.8;
    parameter real vq = 0.2 from (0:inf);

    real vg, drive, drive_main, replica, main, vmid, lop, lon, steer;

    analog begin
        // input network: R2 from each pin and from each Y to its X, R1 from VDD to Y
        I(BBP, XP) <+ V(BBP, XP) / r2;
        I(BBN, XN) <+ V(BBN, XN) / r2;
        I(YP, XP) <+ V(YP, XP) / r2;
        I(YN, XN) <+ V(YN, XN) / r2;
        I(VDD, YP) <+ V(VDD, YP) / r1;
        I(VDD, YN) <+ V(VDD, YN) / r1;

        // amplifier A, one pole; G holds the differential gate voltage across one ohm
        I(G, VSS) <+ V(G, VSS) - a0 * V(XP, XN);
        I(G, VSS) <+ ddt(V(G, VSS)) / (2 * `M_PI * fpole);
        vg = V(G, VSS);

        // replica unit and main units, each a tail-limited tanh of the gate drive
        drive = gm * vg / isat;
        drive_main = n * gm * vg / isat_main;
        replica = isat * tanh(drive + cubic * drive * drive * drive);
        main = isat_main * tanh(drive_main + cubic * drive_main * drive_main * drive_main) + ioffset;
        I(YP, VSS) <+ 0.5 * (itail + replica);
        I(YN, VSS) <+ 0.5 * (itail - replica);

        // LO driver: a lag, then two phases whose thresholds straddle VDD/2, so they overlap high
        I(LAG, VSS) <+ V(LAG, VSS) - V(LO, VSS);
        I(LAG, VSS) <+ tlag * ddt(V(LAG, VSS));
        vmid = 0.5 * V(VDD, VSS);
        lop = vlow + (vhigh - vlow) * 0.5 * (1 + tanh((V(LAG, VSS) - vmid + 0.5 * voverlap) / vedge));
        lon = vlow + (vhigh - vlow) * 0.5 * (1 + tanh((vmid + 0.5 * voverlap - V(LAG, VSS)) / vedge));

        // quad: the main current steered by the phase difference
        steer = tanh((lop - lon) / vq);
        I(RFP, VSS) <+ 0.5 * (itail_main + steer * main);
        I(RFN, VSS) <+ 0.5 * (itail_main - steer * main);
    end
endmodule
