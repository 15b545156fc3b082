// ============================================================================
// apf.va    all-pass section on a non-ideal DCCII
// ============================================================================
`include "disciplines.vams"

module apf(in, out, vss);
  inout in, out, vss;
  electrical in, out, vss;
  electrical bn, bp, an, ap, xn, xp, lead, cap, cnode, z;

  // ---------------------------------------------------------------- port gains
  // The Z and buffer poles multiply both branches, so they are folded into
  // both beta terms, and the buffer's gain into both beta values.
  parameter real beta_n      = 1.0   from (0:inf);
  parameter real beta_p      = 1.0   from (0:inf);
  parameter real tau_beta_n  = 0.0   from [0:inf);
  parameter real tau_beta_p  = 0.0   from [0:inf);
  parameter real alpha_n     = 1.0   from (0:inf);
  parameter real alpha_p     = 1.0   from (0:inf);
  parameter real tau_alpha_n = 0.0   from [0:inf);
  parameter real tau_alpha_p = 0.0   from [0:inf);

  // ---------------------------------------------------------------- X terminals and passives
  // Y to Z feedthrough, the one entry of the Z row that the ideal conveyor
  // lacks. The X nodes' own admittance draws current that the copies carry.
  parameter real g_zy        = 0.0   from (-inf:inf);
  parameter real c_zy        = 0.0   from (-inf:inf);

  // The X stages' local loops give rX a zero at 1/tau_rx. c holds the trim
  // capacitance at the code and every capacitance at CNODE.
  parameter real rxn         = 50.0  from [0:inf);
  parameter real rxp         = 50.0  from [0:inf);
  parameter real tau_rxn     = 0.0   from [0:inf);
  parameter real tau_rxp     = 0.0   from [0:inf);
  parameter real r1          = 8e3   from (0:inf);
  parameter real r2          = 32e3  from (0:inf);

  // Phase-lead branch across R1, Cp in series with Rs
  parameter real cp          = 0.0   from [0:inf);
  parameter real rs          = 1.0   from (0:inf);

  parameter real rhold       = 100.0 from (0:inf);
  parameter real c           = 19.6e-12 from (0:inf);

  analog begin
    // voltage transfers, Y onto XN and XP
    I(bn, vss) <+ V(bn, vss) + tau_beta_n*ddt(V(bn, vss)) - beta_n*V(in, vss);
    I(bp, vss) <+ V(bp, vss) + tau_beta_p*ddt(V(bp, vss)) - beta_p*V(in, vss);

    // X terminals
    V(xn, vss) <+ V(bn, vss) + rxn*(I(xn, vss) + tau_rxn*ddt(I(xn, vss)));
    V(xp, vss) <+ V(bp, vss) + rxp*(I(xp, vss) + tau_rxp*ddt(I(xp, vss)));

    // current transfers, held as volts on an and ap
    I(an, vss) <+ V(an, vss) + tau_alpha_n*ddt(V(an, vss)) - alpha_n*I(xn, vss);
    I(ap, vss) <+ V(ap, vss) + tau_alpha_p*ddt(V(ap, vss)) - alpha_p*I(xp, vss);

    // Z terminal, iZ = aP iXP - aN iXN + yZY vY
    I(z, vss) <+ V(ap, vss) - V(an, vss) + g_zy*V(in, vss) + c_zy*ddt(V(in, vss));

    // R1 with its lead branch, hold switch and C from XN, R2 from Z to XP
    I(xn, cap)    <+ V(xn, cap)/r1;
    I(xn, lead)   <+ V(xn, lead)/rs;
    I(lead, cap)  <+ cp*ddt(V(lead, cap));
    I(cap, cnode) <+ V(cap, cnode)/rhold;
    I(cnode, vss) <+ c*ddt(V(cnode, vss));
    I(z, xp)      <+ V(z, xp)/r2;

    // buffer
    V(out, vss) <+ V(z, vss);
  end
endmodule
