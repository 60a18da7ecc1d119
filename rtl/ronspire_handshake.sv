module ronspire_handshake #(
  parameter int Width = 8
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic             send,
  input  logic [Width-1:0] source_data,
  output logic             busy,
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [Width-1:0] destination_data
);

  logic [Width-1:0] held;
  logic             request, request_seen, acknowledge, acknowledge_seen;

  // source: hold the word, then toggle the request
  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (send && !busy) begin
      held    <= source_data;
      request <= !request;
    end
  end

  ronspire_synchroniser request_sync (
    .clock        (destination_clock),
    .reset_n      (destination_reset_n),
    .data         (request),
    .synchronised (request_seen)
  );

  // destination: held is stable from the request toggle until the acknowledge returns
  always_ff @(posedge destination_clock or negedge destination_reset_n) begin
    if (!destination_reset_n) begin
      destination_data <= '0;
      acknowledge      <= 1'b0;
    end else if (request_seen != acknowledge) begin
      destination_data <= held;
      acknowledge      <= request_seen;
    end
  end

  ronspire_synchroniser acknowledge_sync (
    .clock        (source_clock),
    .reset_n      (source_reset_n),
    .data         (acknowledge),
    .synchronised (acknowledge_seen)
  );

  assign busy = request != acknowledge_seen;

endmodule
