// ----------------------------------------------------------------------
// block.v    Adder chains and gates of the routed block
// ----------------------------------------------------------------------

module axstil_block (
  a_scmos,
  b_scmos,
  ci_scmos,
  s_scmos,
  co_scmos,
  a_dcvsl,
  b_dcvsl,
  ci_dcvsl,
  s_dcvsl,
  s_n_dcvsl,
  co_dcvsl,
  co_n_dcvsl,
  a_ref,
  b_ref,
  ci_ref,
  s_ref,
  co_ref,
  nand_a,
  nand_b,
  nand_y,
  and_a,
  and_b,
  and_x,
  and_y
);

  input  [3:0] a_scmos;
  input  [3:0] b_scmos;
  input        ci_scmos;
  output [3:0] s_scmos;
  output       co_scmos;

  input  [3:0] a_dcvsl;
  input  [3:0] b_dcvsl;
  input        ci_dcvsl;
  output [3:0] s_dcvsl;
  output [3:0] s_n_dcvsl;
  output       co_dcvsl;
  output       co_n_dcvsl;

  input  [3:0] a_ref;
  input  [3:0] b_ref;
  input        ci_ref;
  output [3:0] s_ref;
  output       co_ref;

  input        nand_a;
  input        nand_b;
  output       nand_y;
  input        and_a;
  input        and_b;
  output       and_x;
  output       and_y;

  // ------------------------------------------------------------------
  // SCMOS adder chain
  // ------------------------------------------------------------------

  wire scmos_carry1, scmos_carry2, scmos_carry3;

  axs_fa_scmos_1 scmos_fa0 (
    .A  (a_scmos[0]),
    .B  (b_scmos[0]),
    .CI (ci_scmos),
    .S  (s_scmos[0]),
    .CO (scmos_carry1)
  );

  axs_fa_scmos_1 scmos_fa1 (
    .A  (a_scmos[1]),
    .B  (b_scmos[1]),
    .CI (scmos_carry1),
    .S  (s_scmos[1]),
    .CO (scmos_carry2)
  );

  axs_fa_scmos_1 scmos_fa2 (
    .A  (a_scmos[2]),
    .B  (b_scmos[2]),
    .CI (scmos_carry2),
    .S  (s_scmos[2]),
    .CO (scmos_carry3)
  );

  axs_fa_scmos_1 scmos_fa3 (
    .A  (a_scmos[3]),
    .B  (b_scmos[3]),
    .CI (scmos_carry3),
    .S  (s_scmos[3]),
    .CO (co_scmos)
  );

  // ------------------------------------------------------------------
  // DCVSL adder chain
  // ------------------------------------------------------------------

  wire [3:0] a_n_dcvsl, b_n_dcvsl;
  wire       ci_n_dcvsl;
  wire dcvsl_carry1, dcvsl_carry2, dcvsl_carry3;
  wire dcvsl_carry1_n, dcvsl_carry2_n, dcvsl_carry3_n;

  // complement rails
  sg13g2_inv_1 dcvsl_inv_a0 (.A(a_dcvsl[0]), .Y(a_n_dcvsl[0]));
  sg13g2_inv_1 dcvsl_inv_b0 (.A(b_dcvsl[0]), .Y(b_n_dcvsl[0]));
  sg13g2_inv_1 dcvsl_inv_a1 (.A(a_dcvsl[1]), .Y(a_n_dcvsl[1]));
  sg13g2_inv_1 dcvsl_inv_b1 (.A(b_dcvsl[1]), .Y(b_n_dcvsl[1]));
  sg13g2_inv_1 dcvsl_inv_a2 (.A(a_dcvsl[2]), .Y(a_n_dcvsl[2]));
  sg13g2_inv_1 dcvsl_inv_b2 (.A(b_dcvsl[2]), .Y(b_n_dcvsl[2]));
  sg13g2_inv_1 dcvsl_inv_a3 (.A(a_dcvsl[3]), .Y(a_n_dcvsl[3]));
  sg13g2_inv_1 dcvsl_inv_b3 (.A(b_dcvsl[3]), .Y(b_n_dcvsl[3]));
  sg13g2_inv_1 dcvsl_inv_ci (.A(ci_dcvsl),   .Y(ci_n_dcvsl));

  // adders
  axs_fa_dcvsl_1 dcvsl_fa0 (
    .A    (a_dcvsl[0]),
    .A_N  (a_n_dcvsl[0]),
    .B    (b_dcvsl[0]),
    .B_N  (b_n_dcvsl[0]),
    .CI   (ci_dcvsl),
    .CI_N (ci_n_dcvsl),
    .S    (s_dcvsl[0]),
    .S_N  (s_n_dcvsl[0]),
    .CO   (dcvsl_carry1),
    .CO_N (dcvsl_carry1_n)
  );

  axs_fa_dcvsl_1 dcvsl_fa1 (
    .A    (a_dcvsl[1]),
    .A_N  (a_n_dcvsl[1]),
    .B    (b_dcvsl[1]),
    .B_N  (b_n_dcvsl[1]),
    .CI   (dcvsl_carry1),
    .CI_N (dcvsl_carry1_n),
    .S    (s_dcvsl[1]),
    .S_N  (s_n_dcvsl[1]),
    .CO   (dcvsl_carry2),
    .CO_N (dcvsl_carry2_n)
  );

  axs_fa_dcvsl_1 dcvsl_fa2 (
    .A    (a_dcvsl[2]),
    .A_N  (a_n_dcvsl[2]),
    .B    (b_dcvsl[2]),
    .B_N  (b_n_dcvsl[2]),
    .CI   (dcvsl_carry2),
    .CI_N (dcvsl_carry2_n),
    .S    (s_dcvsl[2]),
    .S_N  (s_n_dcvsl[2]),
    .CO   (dcvsl_carry3),
    .CO_N (dcvsl_carry3_n)
  );

  axs_fa_dcvsl_1 dcvsl_fa3 (
    .A    (a_dcvsl[3]),
    .A_N  (a_n_dcvsl[3]),
    .B    (b_dcvsl[3]),
    .B_N  (b_n_dcvsl[3]),
    .CI   (dcvsl_carry3),
    .CI_N (dcvsl_carry3_n),
    .S    (s_dcvsl[3]),
    .S_N  (s_n_dcvsl[3]),
    .CO   (co_dcvsl),
    .CO_N (co_n_dcvsl)
  );

  // ------------------------------------------------------------------
  // Kit SCMOS reference chain
  // ------------------------------------------------------------------

  wire ref_carry1, ref_carry2, ref_carry3;
  wire ref0_p_n, ref0_q_n, ref0_q, ref0_p, ref0_r_n, ref0_t_n, ref0_u_n, ref0_v, ref0_v_n;
  wire ref1_p_n, ref1_q_n, ref1_q, ref1_p, ref1_r_n, ref1_t_n, ref1_u_n, ref1_v, ref1_v_n;
  wire ref2_p_n, ref2_q_n, ref2_q, ref2_p, ref2_r_n, ref2_t_n, ref2_u_n, ref2_v, ref2_v_n;
  wire ref3_p_n, ref3_q_n, ref3_q, ref3_p, ref3_r_n, ref3_t_n, ref3_u_n, ref3_v, ref3_v_n;

  // reference adder 0
  sg13g2_nand2_1 ref0_nand_pn (.A(a_ref[0]),   .B(b_ref[0]), .Y(ref0_p_n));
  sg13g2_nor2_1  ref0_nor_qn  (.A(a_ref[0]),   .B(b_ref[0]), .Y(ref0_q_n));
  sg13g2_inv_1   ref0_inv_q   (.A(ref0_q_n),   .Y(ref0_q));
  sg13g2_inv_1   ref0_inv_p   (.A(ref0_p_n),   .Y(ref0_p));
  sg13g2_nand2_1 ref0_nand_rn (.A(ci_ref),     .B(ref0_q),   .Y(ref0_r_n));
  sg13g2_nand2_1 ref0_nand_co (.A(ref0_r_n),   .B(ref0_p_n), .Y(ref_carry1));
  sg13g2_nand2_1 ref0_nand_tn (.A(ci_ref),     .B(ref0_p),   .Y(ref0_t_n));
  sg13g2_nor2_1  ref0_nor_un  (.A(ci_ref),     .B(ref0_q),   .Y(ref0_u_n));
  sg13g2_nor2_1  ref0_nor_v   (.A(ref_carry1), .B(ref0_u_n), .Y(ref0_v));
  sg13g2_inv_1   ref0_inv_vn  (.A(ref0_v),     .Y(ref0_v_n));
  sg13g2_nand2_1 ref0_nand_s  (.A(ref0_t_n),   .B(ref0_v_n), .Y(s_ref[0]));

  // reference adder 1
  sg13g2_nand2_1 ref1_nand_pn (.A(a_ref[1]),   .B(b_ref[1]), .Y(ref1_p_n));
  sg13g2_nor2_1  ref1_nor_qn  (.A(a_ref[1]),   .B(b_ref[1]), .Y(ref1_q_n));
  sg13g2_inv_1   ref1_inv_q   (.A(ref1_q_n),   .Y(ref1_q));
  sg13g2_inv_1   ref1_inv_p   (.A(ref1_p_n),   .Y(ref1_p));
  sg13g2_nand2_1 ref1_nand_rn (.A(ref_carry1), .B(ref1_q),   .Y(ref1_r_n));
  sg13g2_nand2_1 ref1_nand_co (.A(ref1_r_n),   .B(ref1_p_n), .Y(ref_carry2));
  sg13g2_nand2_1 ref1_nand_tn (.A(ref_carry1), .B(ref1_p),   .Y(ref1_t_n));
  sg13g2_nor2_1  ref1_nor_un  (.A(ref_carry1), .B(ref1_q),   .Y(ref1_u_n));
  sg13g2_nor2_1  ref1_nor_v   (.A(ref_carry2), .B(ref1_u_n), .Y(ref1_v));
  sg13g2_inv_1   ref1_inv_vn  (.A(ref1_v),     .Y(ref1_v_n));
  sg13g2_nand2_1 ref1_nand_s  (.A(ref1_t_n),   .B(ref1_v_n), .Y(s_ref[1]));

  // reference adder 2
  sg13g2_nand2_1 ref2_nand_pn (.A(a_ref[2]),   .B(b_ref[2]), .Y(ref2_p_n));
  sg13g2_nor2_1  ref2_nor_qn  (.A(a_ref[2]),   .B(b_ref[2]), .Y(ref2_q_n));
  sg13g2_inv_1   ref2_inv_q   (.A(ref2_q_n),   .Y(ref2_q));
  sg13g2_inv_1   ref2_inv_p   (.A(ref2_p_n),   .Y(ref2_p));
  sg13g2_nand2_1 ref2_nand_rn (.A(ref_carry2), .B(ref2_q),   .Y(ref2_r_n));
  sg13g2_nand2_1 ref2_nand_co (.A(ref2_r_n),   .B(ref2_p_n), .Y(ref_carry3));
  sg13g2_nand2_1 ref2_nand_tn (.A(ref_carry2), .B(ref2_p),   .Y(ref2_t_n));
  sg13g2_nor2_1  ref2_nor_un  (.A(ref_carry2), .B(ref2_q),   .Y(ref2_u_n));
  sg13g2_nor2_1  ref2_nor_v   (.A(ref_carry3), .B(ref2_u_n), .Y(ref2_v));
  sg13g2_inv_1   ref2_inv_vn  (.A(ref2_v),     .Y(ref2_v_n));
  sg13g2_nand2_1 ref2_nand_s  (.A(ref2_t_n),   .B(ref2_v_n), .Y(s_ref[2]));

  // reference adder 3
  sg13g2_nand2_1 ref3_nand_pn (.A(a_ref[3]),   .B(b_ref[3]), .Y(ref3_p_n));
  sg13g2_nor2_1  ref3_nor_qn  (.A(a_ref[3]),   .B(b_ref[3]), .Y(ref3_q_n));
  sg13g2_inv_1   ref3_inv_q   (.A(ref3_q_n),   .Y(ref3_q));
  sg13g2_inv_1   ref3_inv_p   (.A(ref3_p_n),   .Y(ref3_p));
  sg13g2_nand2_1 ref3_nand_rn (.A(ref_carry3), .B(ref3_q),   .Y(ref3_r_n));
  sg13g2_nand2_1 ref3_nand_co (.A(ref3_r_n),   .B(ref3_p_n), .Y(co_ref));
  sg13g2_nand2_1 ref3_nand_tn (.A(ref_carry3), .B(ref3_p),   .Y(ref3_t_n));
  sg13g2_nor2_1  ref3_nor_un  (.A(ref_carry3), .B(ref3_q),   .Y(ref3_u_n));
  sg13g2_nor2_1  ref3_nor_v   (.A(co_ref),     .B(ref3_u_n), .Y(ref3_v));
  sg13g2_inv_1   ref3_inv_vn  (.A(ref3_v),     .Y(ref3_v_n));
  sg13g2_nand2_1 ref3_nand_s  (.A(ref3_t_n),   .B(ref3_v_n), .Y(s_ref[3]));

  // ------------------------------------------------------------------
  // Single gates
  // ------------------------------------------------------------------

  wire and_a_n, and_b_n;

  axs_nand2_scmos_1 scmos_nand (.A(nand_a), .B(nand_b), .Y(nand_y));

  sg13g2_inv_1 dcvsl_inv_and_a (.A(and_a), .Y(and_a_n));
  sg13g2_inv_1 dcvsl_inv_and_b (.A(and_b), .Y(and_b_n));
  axs_and2_dcvsl_1 dcvsl_and (
    .A   (and_a),
    .A_N (and_a_n),
    .B   (and_b),
    .B_N (and_b_n),
    .X   (and_x),
    .Y   (and_y)
  );

endmodule
