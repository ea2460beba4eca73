module restick_block (data_in, data_out);
  input [7:0] data_in;
  output [7:0] data_out;

  wire [1:0] first;
  wire [3:0] middle;
  wire [2:0] chosen;
  wire [2:0] merged;
  wire [3:0] inverted;
  wire [3:0] and_or;
  wire [3:0] two_pairs;
  wire [3:0] two_sums;
  wire [3:0] strong;

  // first stage
  re_aoi221_1 aoi221_0 (.A1(data_in[0]), .A2(data_in[1]), .B1(data_in[2]), .B2(data_in[3]), .C1(data_in[4]), .Y(first[0]));
  re_aoi221_1 aoi221_1 (.A1(data_in[3]), .A2(data_in[4]), .B1(data_in[5]), .B2(data_in[6]), .C1(data_in[7]), .Y(first[1]));
  re_mux2i_1 mux2i_0 (.A0(data_in[1]), .A1(data_in[2]), .S(data_in[7]), .Y(chosen[0]));
  re_mux2i_1 mux2i_1 (.A0(data_in[5]), .A1(data_in[3]), .S(data_in[6]), .Y(chosen[1]));

  // middle stage
  re_oai21_1 oai21_0 (.A1(first[0]), .A2(data_in[5]), .B1(data_in[6]), .Y(middle[0]));
  re_oai21_1 oai21_1 (.A1(first[1]), .A2(data_in[0]), .B1(data_in[1]), .Y(middle[1]));
  re_oai21_1 oai21_2 (.A1(first[0]), .A2(first[1]), .B1(data_in[2]), .Y(middle[2]));
  re_oai21_1 oai21_3 (.A1(data_in[7]), .A2(first[1]), .B1(first[0]), .Y(middle[3]));
  re_aoi211_1 aoi211_0 (.A1(chosen[0]), .A2(data_in[4]), .B1(first[1]), .C1(data_in[0]), .Y(merged[0]));
  re_aoi211_1 aoi211_1 (.A1(chosen[1]), .A2(chosen[0]), .B1(data_in[3]), .C1(first[0]), .Y(merged[1]));
  re_mux2i_1 mux2i_2 (.A0(chosen[1]), .A1(first[0]), .S(data_in[2]), .Y(chosen[2]));

  // last stage
  re_aoi221_1 aoi221_2 (.A1(middle[0]), .A2(middle[1]), .B1(middle[2]), .B2(middle[3]), .C1(data_in[4]), .Y(data_out[0]));
  re_aoi221_1 aoi221_3 (.A1(middle[3]), .A2(middle[2]), .B1(middle[1]), .B2(middle[0]), .C1(first[0]), .Y(data_out[1]));
  re_aoi211_1 aoi211_2 (.A1(merged[0]), .A2(merged[1]), .B1(chosen[2]), .C1(middle[2]), .Y(merged[2]));
  re_mux2i_1 mux2i_3 (.A0(merged[2]), .A1(middle[0]), .S(merged[1]), .Y(data_out[2]));
  re_aoi211_1 aoi211_3 (.A1(chosen[2]), .A2(middle[1]), .B1(merged[0]), .C1(data_in[5]), .Y(data_out[3]));

  // remaining cells, four of each, every output used further on
  re_inv_1 inv_0 (.A(data_in[0]), .Y(inverted[0]));
  re_inv_1 inv_1 (.A(data_in[1]), .Y(inverted[1]));
  re_inv_1 inv_2 (.A(data_in[2]), .Y(inverted[2]));
  re_inv_1 inv_3 (.A(data_in[3]), .Y(inverted[3]));
  re_aoi21_1 aoi21_0 (.A1(inverted[0]), .A2(middle[0]), .B1(data_in[4]), .Y(and_or[0]));
  re_aoi21_1 aoi21_1 (.A1(inverted[1]), .A2(middle[1]), .B1(data_in[5]), .Y(and_or[1]));
  re_aoi21_1 aoi21_2 (.A1(inverted[2]), .A2(middle[2]), .B1(data_in[6]), .Y(and_or[2]));
  re_aoi21_1 aoi21_3 (.A1(inverted[3]), .A2(middle[3]), .B1(data_in[7]), .Y(and_or[3]));
  re_aoi22_1 aoi22_0 (.A1(and_or[0]), .A2(chosen[0]), .B1(and_or[1]), .B2(merged[0]), .Y(two_pairs[0]));
  re_aoi22_1 aoi22_1 (.A1(and_or[1]), .A2(chosen[1]), .B1(and_or[2]), .B2(merged[1]), .Y(two_pairs[1]));
  re_aoi22_1 aoi22_2 (.A1(and_or[2]), .A2(chosen[2]), .B1(and_or[3]), .B2(merged[2]), .Y(two_pairs[2]));
  re_aoi22_1 aoi22_3 (.A1(and_or[3]), .A2(chosen[0]), .B1(and_or[0]), .B2(merged[0]), .Y(two_pairs[3]));
  re_oai22_1 oai22_0 (.A1(two_pairs[0]), .A2(two_pairs[1]), .B1(inverted[2]), .B2(data_in[0]), .Y(two_sums[0]));
  re_oai22_1 oai22_1 (.A1(two_pairs[1]), .A2(two_pairs[2]), .B1(inverted[3]), .B2(data_in[1]), .Y(two_sums[1]));
  re_oai22_1 oai22_2 (.A1(two_pairs[2]), .A2(two_pairs[3]), .B1(inverted[0]), .B2(data_in[2]), .Y(two_sums[2]));
  re_oai22_1 oai22_3 (.A1(two_pairs[3]), .A2(two_pairs[0]), .B1(inverted[1]), .B2(data_in[3]), .Y(two_sums[3]));
  re_aoi21_2 aoi21x2_0 (.A1(two_sums[0]), .A2(two_sums[3]), .B1(first[0]), .Y(strong[0]));
  re_aoi21_2 aoi21x2_1 (.A1(two_sums[1]), .A2(two_sums[0]), .B1(first[1]), .Y(strong[1]));
  re_aoi21_2 aoi21x2_2 (.A1(two_sums[2]), .A2(two_sums[1]), .B1(first[0]), .Y(strong[2]));
  re_aoi21_2 aoi21x2_3 (.A1(two_sums[3]), .A2(two_sums[2]), .B1(first[1]), .Y(strong[3]));
  re_oai21_2 oai21x2_0 (.A1(strong[0]), .A2(strong[1]), .B1(two_pairs[0]), .Y(data_out[4]));
  re_oai21_2 oai21x2_1 (.A1(strong[1]), .A2(strong[2]), .B1(two_pairs[1]), .Y(data_out[5]));
  re_oai21_2 oai21x2_2 (.A1(strong[2]), .A2(strong[3]), .B1(two_pairs[2]), .Y(data_out[6]));
  re_oai21_2 oai21x2_3 (.A1(strong[3]), .A2(strong[0]), .B1(two_pairs[3]), .Y(data_out[7]));
endmodule
