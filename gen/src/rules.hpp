#pragma once

#include <array>

// Every length is in nanometres. Each constant carries the name of the rule in the
// kit's DRC deck that it serves, or says that it is a template value.

namespace windo::rules {

// template
constexpr int kManufacturingGrid = 5;
constexpr int kSiteWidth = 460;          // unithd
constexpr int kCellHeight = 2720;
constexpr int kTrackPitchX = 460;        // kit li1 track grid, pins sit on it
constexpr int kTrackPitchY = 340;
constexpr int kTrackOffsetX = 230;
constexpr int kTrackOffsetY = 170;
constexpr int kRoutePitchX = 230;        // half tracks, so gates and contacts are both on the grid
constexpr int kRoutePitchY = 170;
constexpr int kRailWidthMet1 = 480;
constexpr int kRailWidthLi = 170;
constexpr int kNwellBottom = 1305;
constexpr int kNwellTop = 2910;
constexpr int kNwellOverhang = 190;
constexpr int kNsdmBottom = -190;
constexpr int kNsdmTop = 1015;
constexpr int kPsdmBottom = 1355;
constexpr int kPsdmTop = 2910;
constexpr int kHvtpBottom = 1250;
constexpr int kHvtpTop = 2720;
constexpr int kPwellInset = 25;
constexpr int kPwellBottom = 105;
constexpr int kPwellTop = 1015;

// device rows
constexpr int kNDiffBottom = 235;        // poly.8 endcap plus poly.2 to the mirrored row
constexpr int kPDiffTop = 2485;
constexpr int kNContactY = 425;          // leaves li1 row 850 free over the n strip
constexpr int kPContactY = 2295;
constexpr int kEdgeNode = 460;           // first node from a cell side, difftap.3 across the abutment

// Poly contact rows, in the order the contact search tries them. They are router rows 5 to 11,
// the band between the narrowest n and p devices, and the search drops a row that is too near a
// wider one. An n gate starts below the centre row (1360) and a p gate at or above it, and a gate
// with both legs starts as an n gate. Rows 850 and 1870 come late because they are the li1 rows
// that kNContactY and kPContactY leave free along the strips. Every released cell depends on
// this order, so changing it moves their contacts.
constexpr std::array<int, 7> kContactRowsN = {1190, 1020, 1530, 1360, 1700, 850, 1870};
constexpr std::array<int, 7> kContactRowsP = {1530, 1360, 1190, 1020, 1700, 850, 1870};
constexpr std::array<int, 7> kContactRowsNP = {1190, 1020, 1360, 1530, 850, 1700, 1870};

// diffusion
constexpr int kDiffSpacing = 270;        // difftap.3
constexpr int kNDiffToNwell = 340;       // difftap.9
constexpr int kNwellEnclosePDiff = 180;  // difftap.8
constexpr int kDeviceWidthMin = 420;     // smallest width the kit's models bin without special devices

// poly
constexpr int kPolySpacing = 210;        // poly.2
constexpr int kPolyToDiff = 75;          // poly.4
constexpr int kDiffBeyondGate = 250;     // poly.7
constexpr int kPolyEndcap = 130;         // poly.8

// licon
constexpr int kLicon = 170;              // licon.1
constexpr int kLiconSpacing = 170;       // licon.2
constexpr int kDiffEncloseLicon = 40;    // licon.5a
constexpr int kDiffEncloseLiconOneWay = 60;   // licon.5c
constexpr int kPolyEncloseLicon = 50;    // licon.8
constexpr int kPolyEncloseLiconOneWay = 80;   // licon.8a
constexpr int kPolyLiconToPDiff = 235;   // licon.9 with psdm.5a
constexpr int kLiconToGate = 50;         // licon.11, inside areaid.sc
constexpr int kPolyLiconToDiff = 190;    // licon.14

// li1
constexpr int kLiWidth = 170;            // li.1
constexpr int kLiSpacing = 170;          // li.3
constexpr int kLiEncloseLiconOneWay = 80; // li.5

// mcon and met1
constexpr int kMcon = 170;               // ct.1
constexpr int kMconSpacing = 190;        // ct.2
constexpr int kMet1Width = 140;          // met1.1
constexpr int kMet1Spacing = 140;        // met1.2
constexpr int kMet1EncloseMcon = 30;     // met1.4
constexpr int kMet1EncloseMconOneWay = 60; // met1.5

// the block router's via onto a li1 pin (L1M1_PR of the sky130hd technology LEF)
constexpr int kAccessLandingX = 290;
constexpr int kAccessLandingY = 230;

// router costs, in arbitrary units per step
constexpr int kCostLiStep = 10;
constexpr int kCostMet1Step = 14;
constexpr int kCostMcon = 300;
constexpr int kCostMet1InCell = 200;     // per met1 step, so met1 is taken only where li1 can't reach
constexpr int kCostNearOtherNet = 6;     // a node one spacing halo from another net's shape
constexpr int kCostNotch = 5000;        // a gap to the net's own metal that the path does not fill
constexpr int kCostConflict = 2000;      // a node that breaks spacing to another routed net
constexpr int kCostHistory = 300;        // added per earlier conflict at a node
constexpr int kRipUpPasses = 40;
constexpr int kSelfClashRetries = 40;    // paths tried per connection before it counts as blocked
constexpr long kExpansionCap = 400000;   // A* node expansions per connection
constexpr long kPlacementSteps = 200000; // contact placement search steps per cell

}  // namespace windo::rules
