`timescale 1ns / 100fs

module decim_tb;

  localparam real PERIOD = 78.125;
  localparam int RESET_CLOCKS = 4;
  localparam int DECIMATION = 64;
  localparam int FULL_SCALE = 262144;
  localparam int SHOWN = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        din = 1'bx;
  logic [19:0] dout;
  logic        valid;

  sinc3 dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  logic bits[$];
  int   expected[$];
  int   failures = 0;
  int   compared = 0;
  int   seen = 0;
  int   reset_unknown = 0;
  int   full_pos_words = 0;
  int   full_neg_words = 0;
  bit   checking = 1'b0;

  // INPUT FILES
  task automatic read_bits(input string path);
    int    file, char;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open bit file %s", path);
    if ($fgets(line, file) == 0 || line.len() == 0 || line[0] != "#")
      $fatal(1, "%s: no header line", path);
    char = $fgetc(file);
    while (char != -1) begin
      case (char)
        "0": bits.push_back(1'b0);
        "1": bits.push_back(1'b1);
        " ", "\t", "\n", "\r": ;
        default: $fatal(1, "%s: character %0d is not a bit", path, char);
      endcase
      char = $fgetc(file);
    end
    $fclose(file);
  endtask

  task automatic read_words(input string path);
    int file, count, value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open word file %s", path);
    count = $fscanf(file, "%d", value);
    while (count == 1) begin
      expected.push_back(value);
      count = $fscanf(file, "%d", value);
    end
    if (!$feof(file)) $fatal(1, "%s: unreadable after word %0d", path, expected.size());
    $fclose(file);
  endtask

  // UNKNOWN OUTPUTS
  function automatic int unknown_bits();
    logic [20:0] outputs;
    int count = 0;
    outputs = {valid, dout};
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  always @(posedge clk or negedge clk) begin
    if (checking) reset_unknown += unknown_bits();
  end

  // WORD CHECK
  always @(negedge clk) begin
    if (checking && rst_n && valid === 1'b1) begin
      if (seen >= expected.size()) begin
        failures++;
        $display("word %0d: not expected (the model gives %0d words)", seen, expected.size());
      end else begin
        compared++;
        if (expected[seen] == FULL_SCALE) full_pos_words++;
        if (expected[seen] == -FULL_SCALE) full_neg_words++;
        if ($isunknown(dout) || $signed(dout) != expected[seen]) begin
          failures++;
          if (failures <= SHOWN)
            $display("word %0d: dout %0d, model %0d", seen, $signed(dout), expected[seen]);
        end
      end
      seen++;
    end
  end

  // STIMULUS
  initial begin
    string bits_path, words_path;
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "no +words=FILE");
    read_bits(bits_path);
    read_words(words_path);
    if (bits.size() < DECIMATION)
      $fatal(1, "%s: %0d bits, fewer than one word", bits_path, bits.size());
    if (expected.size() != bits.size() / DECIMATION)
      $fatal(1, "%0d model words for %0d bits", expected.size(), bits.size());

    // Reset is asserted away from any clock edge, with din unknown, so that an output that
    // depends on din or on the clock during reset shows up as unknown.
    #(PERIOD / 4) rst_n = 1'b0;
    #(PERIOD / 8) checking = 1'b1;
    reset_unknown += unknown_bits();
    repeat (RESET_CLOCKS) @(negedge clk);

    // The first bit is taken at the first rising edge after release.
    rst_n = 1'b1;
    foreach (bits[i]) begin
      din = bits[i];
      @(negedge clk);
    end
    #(PERIOD / 8);

    if (seen < expected.size()) begin
      failures += expected.size() - seen;
      $display("%0d of %0d words missing", expected.size() - seen, expected.size());
    end
    $display("SUMMARY failures %0d", failures);
    $display("SUMMARY compared %0d", compared);
    $display("SUMMARY reset_unknown %0d", reset_unknown);
    $display("SUMMARY full_pos_words %0d", full_pos_words);
    $display("SUMMARY full_neg_words %0d", full_neg_words);
    $finish;
  end

endmodule
