#include "generate.hpp"

int main(int argc, char** argv) { return windo::generator_main(argc, argv); }
