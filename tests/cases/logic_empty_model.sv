module alyservoldo;
endmodule
